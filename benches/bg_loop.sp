bg_loop: bandgap loop gain at vg by a Tian probe between bg_erramp and the core's gates
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice

* supplies through 10 ohm into 1 uF, so that the transient operating point sees a 10 us ramp
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 10
CAVDD avdd 0 1u

* code 16, trim pins driven from AVDD and ground through the fuse drivers' resistance
RT4 avdd trim4 10k
RT3 trim3 0 10k
RT2 trim2 0 10k
RT1 trim1 0 10k
RT0 trim0 0 10k

XCORE avdd 0 vg va vb vbg vbgf vptat trim_hi trim_lo ib_ea ib_buf bg_core
XAMP avdd 0 vb va vga ib_ea bg_erramp
XSTART avdd 0 vg bg_startup
XTRIM trim_hi trim_lo trim0 trim1 trim2 trim3 trim4 0 bg_trim
* ref_buffer's bias input, its NMOS diode
XBUFDIODE ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=4u ng=1
XWIBUF ib_buf 0 cparasitic c=30f

* voltmeter: a kit resistor whose terminal voltage the model reports after the ac run
EVBG vbg_sense 0 vbg 0 1
XVBG 0 vbg_sense 0 rppd w=0.5u l=10u

* Tian probe: x is the amplifier side, y the gates' side
VPROBE vg vga DC 0 AC 0
IPROBE 0 vga DC 0 AC 0

.control
* Every operating point is a 100 us transient from zero at full supply, with no Newton, gmin or
* source stepping first, because those settle the bandgap in no true state. Its steps are held
* to 10 ns, because longer ones stop on a timestep error in Q1 at some corners. The level, read
* at the first ac run's operating point, shows the state reached.
optran 0 0 0 10n 100u 0
save vga vg vbg vprobe#branch
let pm_deg = 0
let crossover_khz = 0
let vbg_v = 0
alter @vprobe[acmag]=1
ac dec 40 10 100meg
let vbg_v = @n.xvbg.nr1[v]
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10 100meg
setplot ac2
let tv = -ac1.v(vga)/ac1.v(vg)
let iy = -ac2.i(vprobe)
let ti = -(iy - 1)/iy
let loop = (tv*ti - 1)/(2 + tv + ti)
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
meas ac fc when loop_db=0 fall=1
meas ac phase_c find loop_deg at=fc
let pm_deg = 180 + phase_c
let crossover_khz = fc/1000
print vbg_v dc_gain_db pm_deg crossover_khz
.endc
.end
