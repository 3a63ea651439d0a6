tc_trim: one-point trim at 27 C for 1.200 V at VOUT, then -40 to 125 C
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice
.include ../ip/test_mux.spice
.include ../ip/ref_buffer.spice
.include ../ip/misabref.spice

.param b0=0 b1=0 b2=0 b3=0 b4=1

* supplies through 10 ohm into 1 uF, so that the transient operating point sees a 10 us ramp
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 10
CAVDD avdd 0 1u
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 10
CDVDD dvdd 0 1u

VT0 trim0_src 0 {b0*vdd}
RT0 trim0_src trim0 10k
VT1 trim1_src 0 {b1*vdd}
RT1 trim1_src trim1 10k
VT2 trim2_src 0 {b2*vdd}
RT2 trim2_src trim2 10k
VT3 trim3_src 0 {b3*vdd}
RT3 trim3_src trim3 10k
VT4 trim4_src 0 {b4*vdd}
RT4 trim4_src trim4 10k

VSEL sel_low 0 0
RSV sel_low sel_vbg 1k
RSP sel_low sel_ptat 1k
RSO sel_low sel_vout 1k
RSF sel_low force 1k

* tester holds ATEST low, so the observe switches' leakage is in the figure
VTEST atest_src 0 0
RTEST atest_src atest 1k

XDUT avdd 0 dvdd vout atest trim0 trim1 trim2 trim3 trim4 sel_vbg sel_ptat sel_vout force misabref
XCDEC vout 0 cap_cmim w=129.1u l=129.1u

.control
* Every operating point is a 200 us transient from zero at full supply, with no Newton, gmin or
* source stepping first, because those settle the bandgap in no true state. reset drops the
* setting, so optran follows every reset. The printed levels show the state reached.
optran 0 0 0 100n 200u 0
save v(vout) v(avdd_src)
let trim_code = 16
let step = 0
let code = 0
let bit = 16
let level = 0
let vout_lo = 0
let vout_hi = 0
let vout_min = 10
let vout_max = 0
let vout_trimmed_v = 0
let vout_temp_v = 0
let tc_ppm_per_c = 0
let trial = 0
let rest = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0

option temp=27

* Successive approximation: VOUT falls as the code rises (a high bit bypasses its segment), so
* steps 1 to 5 find the highest code with VOUT at or above 1.200 V. Steps 6 and 7 read that code
* and the next, and step 8 sets the nearer of the two.
let step = 1
while step <= 8
  if step <= 5
    let trial = code + bit
  end
  if step = 6
    let trial = code
  end
  if step = 7
    let trial = code + 1
    if trial > 31
      let trial = 31
    end
  end
  if step = 8
    let trial = trim_code
  end
  let rest = trial
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  alterparam b4=$&b4
  alterparam b3=$&b3
  alterparam b2=$&b2
  alterparam b1=$&b1
  alterparam b0=$&b0
  reset
  optran 0 0 0 100n 200u 0
  option temp=27
  op
  let level = v(vout)
  if step <= 5
    if level >= 1.2
      let code = trial
    end
    let bit = bit/2
  end
  if step = 6
    let vout_lo = level
  end
  if step = 7
    let vout_hi = level
    let trim_code = code
    if abs(vout_hi - 1.2) < abs(vout_lo - 1.2)
      let trim_code = trial
    end
  end
  let step = step + 1
end

* the chosen code from -40 to 125 C
foreach t 27 -40 -25 -10 5 20 35 50 65 80 95 110 125
  reset
  optran 0 0 0 100n 200u 0
  option temp=$t
  op
  let level = v(vout)
  let vout_temp_v = level
  print vout_temp_v
  if level < vout_min
    let vout_min = level
  end
  if level > vout_max
    let vout_max = level
  end
  if $t = 27
    let vout_trimmed_v = level
  end
end
let tc_ppm_per_c = (vout_max - vout_min)/(vout_trimmed_v*165)*1e6
print trim_code vout_trimmed_v vout_min vout_max tc_ppm_per_c
.endc
.end
