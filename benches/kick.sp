kick: whole macro from an AVDD ramp, then ten 2 pF DAC kicks at 1 MHz
* the kicks start 60 us after the ramp ends: at slow the start-up takes 29 us and the filter about 3 us
.param ramp=10u tkick=70u
.csparam tkick={tkick}
.csparam tstop={tkick+10u}

.include macro_idle.inc
.include misabref_tac.inc
.include kick_train.inc

.control
save v(vout) i(vavdd) v(xdut.vbg) v(xdut.vbgf)
tran 2n $&tstop 0 10n

* level before the first kick, and its drift over the 9.5 us before
let t_level = tkick - 100n
let t_early = tkick - 9.6u
meas tran vout_before find v(vout) at=$&t_level
meas tran vout_early find v(vout) at=$&t_early
meas tran vbg_before find v(xdut.vbg) at=$&t_level
let vout_v = vout_before
let drift_mv = abs(vout_before - vout_early)*1000
let vbg_v = vbg_before

* error 500 ns after each kick, and 80 ns after, where a SAR decides its first bits: worst of ten
let kick_error_mv = 0
let kick_early_mv = 0
let k = 0
while k < 10
  let t_sample = tkick + k*1u + 500n
  meas tran vout_sample find v(vout) at=$&t_sample
  let error_mv = abs(vout_sample - vout_before)*1000
  if error_mv > kick_error_mv
    let kick_error_mv = error_mv
  end
  let t_sample = tkick + k*1u + 80n
  meas tran vout_sample find v(vout) at=$&t_sample
  let error_mv = abs(vout_sample - vout_before)*1000
  if error_mv > kick_early_mv
    let kick_early_mv = error_mv
  end
  let k = k + 1
end

let t_end = tkick + 10u
meas tran iavdd_avg avg i(vavdd) from=$&tkick to=$&t_end
let iavdd_ua = -iavdd_avg*1e6

print vout_v vbg_v drift_mv kick_error_mv kick_early_mv iavdd_ua

* waveform for the datasheet
set wr_singlescale
set wr_vecnames
wrdata kick_wave.txt v(vout)
.endc
.end
