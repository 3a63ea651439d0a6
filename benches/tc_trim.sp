tc_trim: one-point trim at 27 C for 1.200 V at VOUT, then -40 to 125 C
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

* fuse drivers at AVDD level, decoded from the code source so that one DC sweep walks all 32 codes
VCODE code 0 16
BT4 trim4_src 0 V={vdd}*floor((v(code) + 0.5)/16)
BT3 trim3_src 0 V={vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
BT2 trim2_src 0 V={vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
BT1 trim1_src 0 V={vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
BT0 trim0_src 0 V={vdd}*(floor(v(code) + 0.5) - 2*floor((v(code) + 0.5)/2))
RT0 trim0_src trim0 10k
RT1 trim1_src trim1 10k
RT2 trim2_src trim2 10k
RT3 trim3_src trim3 10k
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
* The first point of each sweep is a 200 us transient from zero at full supply, with no Newton,
* gmin or source stepping first, because those settle the bandgap in no true state. Every later
* point starts Newton from the point before. Transient steps are held to 10 ns, because longer
* ones stop on a timestep error in Q1 at some corners. The printed levels show the state reached.
optran 0 0 0 10n 200u 0
save v(vout)
let trim_code = 0
let vout_trimmed_v = 0
let vout_temp_v = 0
let vout_min = 10
let vout_max = 0
let tc_ppm_per_c = 0
let distance = 10
let index = 0
let level = 0

* trim: every code at 27 C, then the code nearest 1.200 V
option temp=27
dc VCODE 0 31 1
while index < 32
  let level = v(vout)[$&index]
  if abs(level - 1.2) < distance
    let distance = abs(level - 1.2)
    let trim_code = index
    let vout_trimmed_v = level
  end
  let index = index + 1
end

* the chosen code from -40 to 125 C
alter VCODE dc=$&trim_code
dc temp -40 125 5
let index = 0
while index < length(v(vout))
  let level = v(vout)[$&index]
  let vout_temp_v = level
  print vout_temp_v
  if level < vout_min
    let vout_min = level
  end
  if level > vout_max
    let vout_max = level
  end
  let index = index + 1
end
let tc_ppm_per_c = (vout_max - vout_min)/(vout_trimmed_v*165)*1e6
print trim_code vout_trimmed_v vout_min vout_max tc_ppm_per_c
.endc
.end
