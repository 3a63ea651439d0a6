mux: enter observe VBG with ATEST at 0 V behind 100 pF, then leave force mode with ATEST driven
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

* controller out of reset once DVDD is up; frames at 10 MHz load observe VBG at 60 us, normal
* mode at 165 us, force at 175 us and normal mode again at 200 us
VRST rst_src 0 PWL(0 0 17u 0 17.003u {dvdd})
RRST rst_src rst_n 1k
.include mux_frames.inc

* tester: 100 pF and a 1 GOhm meter at ATEST, left at 0 V; from 170 us its source drives
* ATEST through 1 kOhm, preset to 1.05 V, then 0.8 V from 180 us, still driven when force ends
CTEST atest 0 100p
RMETER atest 0 1G
VTEST atest_src 0 PWL(0 1.05 180u 1.05 181u 0.8)
VCONNECT tester_on 0 PWL(0 0 170u 0 170.01u 1)
STEST atest_src atest_drv tester_on 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
RTEST atest_drv atest 1k

XDUT avdd 0 dvdd vout atest trim0 trim1 trim2 trim3 trim4 tck tdi tld rst_n tdo misabref
CTDO tdo 0 1p
XCDEC vout 0 cap_cmim w=129.1u l=129.1u

.control
save v(vout) v(atest) v(xdut.vbg) v(xdut.bufin)
tran 10n 300u 0 50n uic

* observe: VOUT against its level just before the select, until it stays within 1 mV
meas tran vout_ref find v(vout) at=59.9u
let outside = (abs(v(vout) - vout_ref) gt 1m)*(time ge 60u)*(time le 165u)
let observe_recovery_us = (vecmax(time*outside) - 60u)*1e6
if observe_recovery_us < 0
  let observe_recovery_us = 0
end
meas tran observe_dip_v min v(vout) from=60u to=165u
meas tran atest_observed_v find v(atest) at=164u

* leaving force: VOUT against its final level, until it stays within 1 mV
let vout_final_v = v(vout)[length(v(vout)) - 1]
let outside_exit = (abs(v(vout) - vout_final_v) gt 1m)*(time ge 200u)
let force_exit_recovery_us = (vecmax(time*outside_exit) - 200u)*1e6
if force_exit_recovery_us < 0
  let force_exit_recovery_us = 0
end
meas tran vout_forced_v find v(vout) at=199u
print vout_ref observe_dip_v atest_observed_v observe_recovery_us vout_forced_v vout_final_v force_exit_recovery_us
.endc
.end
