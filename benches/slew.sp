slew: force mode, ATEST steps 0.8 to 1.6 to 0.8 V, VOUT into 25 pF
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice
.include ../ip/test_mux.spice
.include ../ip/ref_buffer.spice
.include ../ip/misabref.spice
.include misabref_tac.inc

VAVDD avdd_src 0 PWL(0 0 10u {vdd})
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 PWL(0 0 10u 0 15u {dvdd})
RDVDD dvdd_src dvdd 1

RT4 avdd trim4 10k
RT3 trim3 0 10k
RT2 trim2 0 10k
RT1 trim1 0 10k
RT0 trim0 0 10k

* controller out of reset once DVDD is up; a frame loads force mode at 30 us, with ATEST preset
* near bufin
VRST rst_src 0 PWL(0 0 17u 0 17.003u {dvdd})
RRST rst_src rst_n 1k
.include slew_frames.inc

* tester: preset 1.04 V, 0.8 V at 35 us, steps at 40 and 44 us with 5 ns edges
VTEST atest_src 0 PWL(0 1.04 35u 1.04 35.1u 0.8 40u 0.8 40.005u 1.6 44u 1.6 44.005u 0.8)
RTEST atest_src atest 1k

XDUT avdd 0 dvdd vout atest trim0 trim1 trim2 trim3 trim4 tck tdi tld rst_n tdo misabref
CTDO tdo 0 1p
XCDEC vout 0 cap_cmim w=129.1u l=129.1u

.control
save v(vout) v(atest) v(xdut.xbuf.tap)
tran 1n 48u 0 5n uic

meas tran vout_low find v(vout) at=39.9u
meas tran vout_high find v(vout) at=43.9u
meas tran vout_back find v(vout) at=47.9u

* force mode before the step: VOUT against v(out)/v(tap) of the buffer times ATEST
meas tran tap_low find v(xdut.xbuf.tap) at=39.9u
meas tran atest_low find v(atest) at=39.9u
let force_error_mv = 1000*abs(vout_low - vout_low/tap_low*atest_low)

* 10 to 90 percent of each edge
let rise_10 = vout_low + 0.1*(vout_high - vout_low)
let rise_90 = vout_low + 0.9*(vout_high - vout_low)
let fall_90 = vout_back + 0.9*(vout_high - vout_back)
let fall_10 = vout_back + 0.1*(vout_high - vout_back)
meas tran t_rise_10 when v(vout)=$&rise_10 rise=1 td=40u
meas tran t_rise_90 when v(vout)=$&rise_90 rise=1 td=40u
meas tran t_fall_90 when v(vout)=$&fall_90 fall=1 td=44u
meas tran t_fall_10 when v(vout)=$&fall_10 fall=1 td=44u
let slew_rise_v_per_us = 0.8*(vout_high - vout_low)/(t_rise_90 - t_rise_10)/1e6
let slew_fall_v_per_us = 0.8*(vout_high - vout_back)/(t_fall_10 - t_fall_90)/1e6
let slew_v_per_us = slew_rise_v_per_us
if slew_fall_v_per_us < slew_v_per_us
  let slew_v_per_us = slew_fall_v_per_us
end
print vout_low vout_high vout_back force_error_mv slew_rise_v_per_us slew_fall_v_per_us slew_v_per_us
.endc
.end
