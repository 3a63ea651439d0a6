cm_range: buffer input window with the force pair off, and force-mode tracking through the macro
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice
.include ../ip/test_mux.spice
.include ../ip/ref_buffer.spice
.include ../ip/misabref.spice
.include misabref_tac.inc

* supplies through 10 ohm into 1 uF, a 10 us ramp from zero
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
VINP window_src 0 PWL(0 1.0 60u 1.0 160u 2.0 170u 2.0 330u 0.4)
RINP window_src window_in 1k
XBUF avdd 0 window_in window_out window_out ib_buf 0 ref_buffer
XWDEC window_out 0 cap_cmim w=129.1u l=129.1u

* force mode through the macro after the window sweeps, ATEST from the tester through 1 kOhm.
* ATEST stays at 0 V until then, because a driven ATEST back-powers AVDD through the mux's PMOS
* junctions during the start-up. ATEST is preset near bufin, a frame loads force mode at
* 345 us, ATEST goes to 0.8 V and then ramps to 1.6 V at 4 mV/us, slow against the loop.
VRST rst_src 0 PWL(0 0 20u 0 20.003u {dvdd})
RRST rst_src rst_n 1k
.include cm_range_frames.inc
VTEST atest_src 0 PWL(0 0 340u 0 343u 1.05 350u 1.05 355u 0.8 360u 0.8 560u 1.6)
RTEST atest_src atest 1k
XDUT avdd 0 dvdd vout atest trim0 trim1 trim2 trim3 trim4 tck tdi tld rst_n tdo misabref
CTDO tdo 0 1p
XCDEC vout 0 cap_cmim w=129.1u l=129.1u

.control
* One transient from zero: start-up to 60 us, the window input up from 1.0 V to 2.0 V and down
* to 0.4 V at 10 mV/us, then the force ramp. A DC sweep's first point needs ngspice's transient
* operating point, which stops on a timestep error in Q1 in DC mode. Steps are held to 20 ns,
* because longer ones stop the same way while the extracted buffer slews.
save v(window_in) v(window_out) v(vbgf) v(vout) v(atest) v(xdut.xbuf.tap)
tran 500n 560u 0 20n uic

* samples 0.5 us (5 mV) apart, in a plot of their own that holds every vector below
linearize v(window_in) v(window_out) v(vbgf) v(vout) v(atest) v(xdut.xbuf.tap)
meas tran v0 avg v(vbgf) from=55u to=60u
meas tran atest_start find v(atest) at=361u
meas tran atest_end find v(atest) at=560u
let window_low_v = 0
let window_high_v = 0
let window_margin_mv = 0
let force_error_mv = 0
let gain_dc = 0
let gain_v0 = 0

let up = (time ge 61u)*(time le 159u)
let down = (time ge 171u)*(time le 329u)
let v_in = v(window_in)
let slope = deriv(v(window_in))
let gain = deriv(v(window_out))/(slope + (1 - up - down))
let near = (up + down)*(abs(v_in - v0) lt 0.004)
let gain_v0 = mean(gain*near)/mean(near)
let gain_dc = mean(v(window_out)/v_in*near)/mean(near)

* window edges: the nearest input on either side of V0 where the gain is 1 percent off
let off_above = up*(abs(gain - gain_v0) gt 0.01*gain_v0)*(v_in gt v0)
let window_high_v = vecmin(v_in*off_above + 10*(1 - off_above))
let off_below = down*(abs(gain - gain_v0) gt 0.01*gain_v0)*(v_in lt v0)
let window_low_v = vecmax(v_in*off_below)
let window_margin_mv = 1000*(v0 - window_low_v)
if 1000*(window_high_v - v0) < window_margin_mv
  let window_margin_mv = 1000*(window_high_v - v0)
end

* force mode entered: VOUT against v(out)/v(tap) of the buffer times ATEST at 0.8 V
meas tran vout_entry find v(vout) at=359.5u
meas tran tap_entry find v(xdut.xbuf.tap) at=359.5u
meas tran atest_entry find v(atest) at=359.5u
let force_entry_error_mv = 1000*abs(vout_entry - vout_entry/tap_entry*atest_entry)

* force mode from 0.8 to 1.6 V against the normal-mode gain
let ramp = (time ge 361u)
let force_error_mv = 1000*vecmax(abs(v(vout) - gain_dc*v(atest))*ramp)

print v0 gain_v0 gain_dc window_low_v window_high_v window_margin_mv force_entry_error_mv atest_start atest_end force_error_mv
.endc
.end
