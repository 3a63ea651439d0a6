buffer_force: reference buffer loop gain in force mode by a Tian probe between out and fb
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice
.include ../ip/test_mux.spice
.include ../ip/ref_buffer.spice

* cw sets the decoupling: 129.1u is 25 pF, 134.2u is 27 pF (DAC connected)
.param cw=129.1u fmode=1 vtest=0.8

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

* selects from DVDD-level drivers; force follows fmode
VSEL sel_low 0 0
RSV sel_low sel_vbg 1k
RSP sel_low sel_ptat 1k
RSO sel_low sel_vout 1k
VFORCE force_src 0 {fmode*dvdd}
RSF force_src force 1k

* tester drives ATEST through its source resistance
VTEST atest_src 0 {vtest}
RTEST atest_src atest 100
CTEST atest 0 100n

* the macro's instances, with the buffer's fb opened for the probe
XCORE avdd 0 vg va vb vbg vbgf vptat trim_hi trim_lo ib_ea ib_buf bg_core
XAMP avdd 0 vb va vg ib_ea bg_erramp
XSTART avdd 0 vg bg_startup
XTRIM trim_hi trim_lo trim0 trim1 trim2 trim3 trim4 0 bg_trim
XMUX avdd 0 dvdd vbg vptat vbgf out bufin atest sel_vbg sel_ptat sel_vout force force_hv test_mux
XBUF avdd 0 bufin out fb ib_buf force_hv ref_buffer
XWBUFIN bufin 0 cparasitic c=40f
XWVOUT out 0 cparasitic c=80f
XCDEC out 0 cap_cmim w={cw} l={cw}

* Tian probe: x is the buffer's output side, y the divider's side
VPROBE fb out DC 0 AC 0
IPROBE 0 out DC 0 AC 0

* voltmeters: kit resistors whose terminal voltages the model reports after the ac run
EOUT pout 0 out 0 1
XVOUT 0 pout 0 rppd w=0.5u l=10u
ETAP ptap 0 xbuf.tap 0 1
XVTAP 0 ptap 0 rppd w=0.5u l=10u

.control
save out fb vprobe#branch xbuf.tap
let pm_deg = 180
let vout_error_mv = 0
let vout_dc = 0
let tap_dc = 0
let pm_now = 0
let beta = 0
let vx = 0
let vy = 0

* loop gain into 25 pF with the tester forcing ATEST at each end and the middle of the range
* Each operating point is a 100 us transient from zero, with no Newton, gmin or source stepping
* first, in steps of 10 ns at most, because longer ones stop on a timestep error in Q1. ngspice
* repeats it before every analysis, so the level is read from the first ac run's.
foreach vtest 0.8 1.2 1.6
  alterparam vtest=$vtest
  reset
  optran 0 0 0 10n 100u 0
  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  ac dec 20 10 1g
  * VOUT against the divider's gain times ATEST, so that a force pair left off fails
  let vout_dc = @n.xvout.nr1[v]
  let tap_dc = @n.xvtap.nr1[v]
  let vout_error_mv = 1000*abs(vout_dc - vout_dc/tap_dc*$vtest)
  print vout_error_mv
  let vy = v(fb)
  let vx = v(out)
  let beta = real(v(xbuf.tap)[0]/v(fb)[0])
  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 20 10 1g
  let tv = -vx/vy
  let iy = -i(vprobe)
  let ti = -(iy - 1)/iy
  let loop = (tv*ti - 1)/(2 + tv + ti)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac fc when loop_db=0 fall=1
  meas ac phase_c find loop_deg at=fc
  let pm_now = 180 + phase_c
  echo atest $vtest beta $&beta pm $&pm_now crossover $&fc
  if pm_now < pm_deg
    let pm_deg = pm_now
  end
  destroy all
end
print pm_deg
.endc
.end
