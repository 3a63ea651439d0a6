mux: observe VBG from ATEST at 0 V, the production test's mode sequence, and a force exit with ATEST driven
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

* controller out of reset once DVDD is up. Frames at 10 MHz load observe VBG at 60 us and normal
* mode at 165 us, then the production test's steps 3 to 5 (observe VOUT at 270 us, normal at
* 290 us, force at 300 us, normal at 340 us), then force at 440 us and normal at 465 us.
VRST rst_src 0 PWL(0 0 17u 0 17.003u {dvdd})
RRST rst_src rst_n 1k
.include mux_frames.inc

* tester: 100 pF and a 1 GOhm meter on ATEST, and a source behind 1 kOhm that can be switched off
CTEST atest 0 100p
RMETER atest 0 1G
STEST atest_src atest_drv tester_on 0 tester_switch
.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
RTEST atest_drv atest 1k

* The source is off until 250 us, so ATEST meets observe VBG at 0 V. In normal mode it presets
* 1.10 V and is switched off for observe VOUT. Back in normal mode it drives 1.05 V, near bufin,
* steps through the force range in force mode and returns to 1.05 V before normal mode. In the
* second force visit it goes to 0.8 V and is still driving there when normal mode is loaded.
VCONNECT tester_on 0 PWL(0 0 250u 0 250.01u 1 265u 1 265.01u 0 292u 0 292.01u 1)
VTEST atest_src 0 PWL(0 1.10 280u 1.10 281u 1.05
+ 302u 1.05 303u 0.8 308u 0.8 309u 1.0 314u 1.0 315u 1.2 320u 1.2 321u 1.4 326u 1.4 327u 1.6
+ 332u 1.6 333u 1.05 445u 1.05 446u 0.8)

XDUT avdd 0 dvdd vout atest trim0 trim1 trim2 trim3 trim4 tck tdi tld rst_n tdo misabref
CTDO tdo 0 1p
XCDEC vout 0 cap_cmim w=129.1u l=129.1u

.control
* Steps of up to 200 ns. Between the mode changes 50 ns steps cost a third more CPU time and move
* no figure (experiment), and around the frames and returns the edges set the steps anyway.
save v(vout) v(atest) v(xdut.vbg) v(xdut.xbuf.tap)
tran 10n 570u 0 200n uic

let index = vector(length(time))
let vout_final_v = v(vout)[length(v(vout)) - 1]
let vbg_final = v(xdut.vbg)[length(v(xdut.vbg)) - 1]

* Each return is the time from the load until VOUT stays within 1 mV of its reference, with the
* last crossing interpolated. Every window is 105 us, so a VOUT that never returns reads 105 us
* and fails the 100 us rows. The returns are from observe VBG entered with ATEST at 0 V behind
* 100 pF (against VOUT before it), from observe VBG to normal mode, and from force mode left with
* ATEST still driven (both against the final level).
meas tran vout_ref find v(vout) at=59.9u
meas tran atest_observed_v find v(atest) at=164u
let load_at = vector(3)
let load_at[0] = 60u
let load_at[1] = 165u
let load_at[2] = 465u
let reference = vector(3)
let reference[0] = vout_ref
let reference[1] = vout_final_v
let reference[2] = vout_final_v
let returns_us = vector(3)
foreach k 0 1 2
  let error = abs(v(vout) - reference[$k])
  let outside = (error gt 1m)*(time ge load_at[$k])*(time le load_at[$k] + 105u)
  let last = vecmax(index*outside)
  let returns_us[$k] = 0
  if last > 0
    let crossing = time[last]
    if last < length(time) - 1
      if error[last + 1] le 1m
        let crossing = time[last] + (error[last] - 1m)/(error[last] - error[last + 1])*(time[last + 1] - time[last])
      end
    end
    let returns_us[$k] = (crossing - load_at[$k])*1e6
  end
end
let observe_recovery_us = returns_us[0]
let observe_exit_us = returns_us[1]
let force_exit_recovery_us = returns_us[2]

* vbg with the tester driving ATEST at 1.10 V: an observe switch left closed pulls it up
meas tran vbg_driven find v(xdut.vbg) at=264u
let vbg_release_mv = 1000*abs(vbg_driven - vbg_final)

* observe VOUT from the 1.10 V preset: the meter reads VOUT
meas tran atest_vout find v(atest) at=289u
meas tran vout_observed find v(vout) at=289u
let observe_vout_error_mv = 1000*abs(atest_vout - vout_observed)

* normal mode with ATEST driven at 1.05 V, where an observe switch left closed pulls VOUT
meas tran vout_normal find v(vout) at=299u
let normal_error_mv = 1000*abs(vout_normal - vout_final_v)
print vout_ref observe_recovery_us atest_observed_v observe_exit_us vbg_release_mv observe_vout_error_mv normal_error_mv

* force mode: VOUT at the pin against the divider's gain times ATEST at each step, and at 0.8 V
* in the second force visit, just before normal mode is loaded with ATEST still driven
foreach sample 307u 313u 319u 325u 331u 464u
  meas tran vout_step find v(vout) at=$sample
  meas tran tap_step find v(xdut.xbuf.tap) at=$sample
  meas tran atest_step find v(atest) at=$sample
  let force_error_mv = 1000*abs(vout_step - vout_step/tap_step*atest_step)
  print atest_step force_error_mv
end

* normal mode after force, ATEST set back to 1.05 V before the load
meas tran vout_normal find v(vout) at=439u
let normal_error_mv = 1000*abs(vout_normal - vout_final_v)
print normal_error_mv

print force_exit_recovery_us vout_final_v
.endc
.end
