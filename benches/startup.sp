startup: whole macro from an AVDD ramp, DVDD after AVDD and DVDD first
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice
.include ../ip/test_mux.spice
.include ../ip/ref_buffer.spice
.include ../ip/misabref.spice
.include misabref_tac_reset.inc

* order 0: DVDD ramps once AVDD is up, controller held in reset
* order 1: DVDD is up before AVDD starts, tester pins left open behind 1 GOhm
* Both orders run in one deck, so the controller is its reset view.
.param ramp=10u order=0
.param avdd_start={1n + order*10u}
.param dvdd_start={1n + (1-order)*(ramp+5u)}
.param select_r={1k + order*1G}
.csparam ramp={ramp}

VAVDD avdd_src 0 PWL(0 0 {avdd_start} 0 {avdd_start+ramp} {vdd})
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 PWL(0 0 {dvdd_start} 0 {dvdd_start+5u} {dvdd})
RDVDD dvdd_src dvdd 1

RT4 avdd trim4 10k
RT3 trim3 0 10k
RT2 trim2 0 10k
RT1 trim1 0 10k
RT0 trim0 0 10k

VTAC tac_low 0 0
RTCK tac_low tck {select_r}
RTDI tac_low tdi {select_r}
RTLD tac_low tld {select_r}
RRST tac_low rst_n {select_r}

RMETER atest 0 1G

XDUT avdd 0 dvdd vout atest trim0 trim1 trim2 trim3 trim4 tck tdi tld rst_n tdo misabref
CTDO tdo 0 1p
XCDEC vout 0 cap_cmim w=129.1u l=129.1u

.control
save v(vout) v(avdd)
let tstop = 1.3*ramp + 190u
* a step of a two-thousandth of the ramp: at ramp/200 the bipolars stall near 0.5 V of AVDD,
* and at ramp/1000 the 1 ms ramp stops at slow on a timestep error in Q1 near 1.65 V of AVDD
let tmax = ramp/2000
if tmax < 50n
  let tmax = 50n
end
let startup_us = 0

* the two supply orders
let order = 0
while order < 2
  if order = 1
    alterparam order=1
    reset
  end
  tran 10n $&tstop 0 $&tmax uic

  * a run that stopped early gives no figure, so signoff finds the value missing
  let tlast = time[length(time) - 1]
  if tlast < tstop*0.999
    echo startup run $&order stopped at $&tlast s of $&tstop s
    quit 1
  end
  let vfinal = v(vout)[length(v(vout)) - 1]
  let outside = abs(v(vout) - vfinal) gt 0.01*vfinal
  let settle_us = (vecmax(time*outside) - order*10u)*1e6
  if settle_us > startup_us
    let startup_us = settle_us
  end
  let vout_final_v = vfinal
  print vout_final_v
  let order = order + 1
end
print startup_us
.endc
.end
