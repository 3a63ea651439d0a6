tc_trim: one-point trim at 27 C for 1.200 V at VOUT, then -40 to 125 C
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice
.include ../ip/test_mux.spice
.include ../ip/ref_buffer.spice
.include ../ip/misabref.spice
.include misabref_tac_reset.inc

VAVDD avdd_src 0 PWL(0 0 10u {vdd})
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 PWL(0 0 10u 0 12u {dvdd})
RDVDD dvdd_src dvdd 1

* fuse drivers at AVDD level, decoded from the code source
VCODE code 0 16
BT4 trim4_src 0 V=v(avdd)*floor((v(code) + 0.5)/16)
BT3 trim3_src 0 V=v(avdd)*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
BT2 trim2_src 0 V=v(avdd)*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
BT1 trim1_src 0 V=v(avdd)*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
BT0 trim0_src 0 V=v(avdd)*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
RT0 trim0_src trim0 10k
RT1 trim1_src trim1 10k
RT2 trim2_src trim2 10k
RT3 trim3_src trim3 10k
RT4 trim4_src trim4 10k

* controller held in reset
VTAC tac_low 0 0
RTCK tac_low tck 1k
RTDI tac_low tdi 1k
RTLD tac_low tld 1k
RRST tac_low rst_n 1k

* tester holds ATEST low, so the observe switches' leakage is in the figure
VTEST atest_src 0 0
RTEST atest_src atest 1k

XDUT avdd 0 dvdd vout atest trim0 trim1 trim2 trim3 trim4 tck tdi tld rst_n tdo misabref
CTDO tdo 0 1p
XCDEC vout 0 cap_cmim w=129.1u l=129.1u

.control
* The search runs in one transient: the start-up at the first trial code, then each further trial
* code held for 25 us, which settles VOUT to about 10 uV at typical. Every temperature point is a
* start-up transient from zero, and its level is the mean of the last 2 us. A DC sweep would carry
* each point from the one before, but its first point needs ngspice's transient operating point,
* which stops on a timestep error in Q1 in DC mode. Steps are held to 20 ns, because at 100 ns one
* start-up in twelve stopped the same way while the extracted buffer slews VOUT up.
save v(vout)
let level = 0
let drift = 0
let codes = vector(32)
let measured = vector(32)*0
* sar_code, because a control vector named code would meet the node code of the paused transient
let sar_code = 0
let trial = 0
let bit = 16
let trim_code = 0
let vout_trimmed_v = 0
let vout_temp_v = 0
let settle_drift_uv = 0
let vout_min = 10
let vout_max = 0
let tc_ppm_per_c = 0
let started = 0
let t_mark = 50u
let t_from = 0

* trim at 27 C: steps 1 to 5 find by successive approximation the highest code with VOUT above
* 1.200 V (VOUT falls as the code rises), steps 6 and 7 make sure that this code and the next are
* measured, and the nearer of the two is kept
option temp=27
let step = 1
while step <= 7
  let trial = sar_code + bit
  if step > 5
    let trial = sar_code + step - 6
  end
  if trial < 32
    if measured[trial] = 0
      alter VCODE dc=$&trial
      delete all
      if started = 0
        stop when time > $&t_mark
        tran 20n 250u 0 20n uic
        let started = 1
      else
        let t_mark = t_mark + 25u
        stop when time > $&t_mark
        resume
      end
      let t_from = t_mark - 2u
      meas tran level avg v(vout) from=$&t_from to=$&t_mark
      let codes[trial] = level
      let measured[trial] = 1
    end
    if step <= 5
      if codes[trial] > 1.2
        let sar_code = trial
      end
      let bit = bit/2
    end
    if step > 5
      if abs(codes[trial] - 1.2) < abs(vout_trimmed_v - 1.2)
        let trim_code = trial
        let vout_trimmed_v = codes[trial]
      end
    end
  end
  let step = step + 1
end
delete all

* The chosen code from -40 to 125 C; the box includes the 27 C point. The trimmed curve is a
* shallow arch, so six temperatures give the box of a 15 C grid within 0.25 ppm/C at every corner
* and supply and on the worst mismatch sample.
alter VCODE dc=$&trim_code
let vout_min = vout_trimmed_v
let vout_max = vout_trimmed_v
foreach t -40 -10 35 65 95 125
  option temp=$t
  tran 20n 60u 0 20n uic
  meas tran level avg v(vout) from=58u to=60u
  meas tran drift avg v(vout) from=48u to=50u
  let vout_temp_v = level
  let settle_drift_uv = 1e6*(level - drift)
  print vout_temp_v settle_drift_uv
  if level < vout_min
    let vout_min = level
  end
  if level > vout_max
    let vout_max = level
  end
end
let tc_ppm_per_c = (vout_max - vout_min)/(vout_trimmed_v*165)*1e6
print trim_code vout_trimmed_v vout_min vout_max tc_ppm_per_c
.endc
.end
