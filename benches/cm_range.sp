cm_range: buffer input window with the force pair off, and force-mode tracking through the macro
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice
.include ../ip/test_mux.spice
.include ../ip/ref_buffer.spice
.include ../ip/misabref.spice

* supplies through 10 ohm into 1 uF, so that the transient operating point sees a 10 us ramp
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 10
CAVDD avdd 0 1u
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 10
CDVDD dvdd 0 1u

RT4 avdd trim4 10k
RT3 trim3 0 10k
RT2 trim2 0 10k
RT1 trim1 0 10k
RT0 trim0 0 10k

* window: the core biases a lone buffer whose input is swept with force_hv low
XCORE avdd 0 vg va vb vbg vbgf vptat trim_hi trim_lo ib_ea ib_buf bg_core
XAMP avdd 0 vb va vg ib_ea bg_erramp
XSTART avdd 0 vg bg_startup
XTRIM trim_hi trim_lo trim0 trim1 trim2 trim3 trim4 0 bg_trim
VINP window_src 0 1.04
RINP window_src window_in 1k
XBUF avdd 0 window_in window_out window_out ib_buf 0 ref_buffer
XWDEC window_out 0 cap_cmim w=129.1u l=129.1u

* force mode through the macro, ATEST from the tester through 1 kOhm: the tester starts at 0 V,
* because a driven ATEST back-powers AVDD through the mux's PMOS junctions in the transient
* operating point from zero, and ngspice stops on it at the slow corner. ATEST is preset near bufin
* by 3 us, FORCE rises at 5 us, ATEST goes to 0.8 V, then ramps to 1.6 V at 4 mV/us, slow
* against the loop
VSEL sel_low 0 0
RSV sel_low sel_vbg 1k
RSP sel_low sel_ptat 1k
RSO sel_low sel_vout 1k
VFORCE force_src 0 PWL(0 0 5u 0 5.003u {dvdd})
RSF force_src force 1k
VTEST atest_src 0 PWL(0 0 3u 1.05 10u 1.05 15u 0.8 20u 0.8 220u 1.6)
RTEST atest_src atest 1k
XDUT avdd 0 dvdd vout atest trim0 trim1 trim2 trim3 trim4 sel_vbg sel_ptat sel_vout force misabref
XCDEC vout 0 cap_cmim w=129.1u l=129.1u

.control
* Every operating point is a 200 us transient from zero at full supply, with no Newton, gmin or
* source stepping first, because those settle the bandgap in no true state. Its steps are held
* to 10 ns, because longer ones stop on a timestep error in Q1 at some corners. The printed
* levels show the state reached.
optran 0 0 0 10n 200u 0
save v(window_in) v(window_out) v(vbgf) v(vout) v(atest)
let v0 = 0
let window_low_v = 0
let window_high_v = 0
let window_margin_mv = 0
let force_error_mv = 0
let gain_dc = 0
let gain_v0 = 0

* normal-mode window around the core's own voltage, swept from the working point outwards
dc VINP 1.04 2.0 0.005
let v0 = v(vbgf)[0]
let v_in = v(window_in)
let gain = deriv(v(window_out))
let near = abs(v_in - v0) lt 0.004
let gain_v0 = mean(gain*near)/mean(near)
let gain_dc = mean(v(window_out)/v_in*near)/mean(near)
let off_above = (abs(gain - gain_v0) gt 0.01*gain_v0)*(v_in gt v0)
let window_high_v = vecmin(v_in*off_above + 10*(1 - off_above))
dc VINP 1.04 0.4 -0.005
let v_in = v(window_in)
let gain = deriv(v(window_out))
let off_below = (abs(gain - gain_v0) gt 0.01*gain_v0)*(v_in lt v0)
let window_low_v = vecmax(v_in*off_below)
let window_margin_mv = 1000*(v0 - window_low_v)
if 1000*(window_high_v - v0) < window_margin_mv
  let window_margin_mv = 1000*(window_high_v - v0)
end

* force mode from 0.8 to 1.6 V against the normal-mode gain, from the quasi-static ramp
tran 50n 220u 0 50n
let ramp = (time ge 21u)
let force_error_mv = 1000*vecmax(abs(v(vout) - gain_dc*v(atest))*ramp)
meas tran atest_start find v(atest) at=21u
meas tran atest_end find v(atest) at=220u

print v0 gain_v0 gain_dc window_low_v window_high_v window_margin_mv atest_start atest_end force_error_mv
.endc
.end
