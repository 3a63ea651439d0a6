psrr: AVDD ripple to vbg and to VOUT, one AC run
* supplies through 10 ohm into 1 uF, so that the transient operating point sees a 10 us ramp
VAVDD avdd_src 0 DC {vdd} AC 1
RAVDD avdd_src avdd 10
CAVDD avdd 0 1u
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 10
CDVDD dvdd 0 1u
RMETER atest 0 1G

.include macro_idle.inc
.include misabref_tac_reset.inc

* voltmeters: kit resistors whose terminal voltages the model reports after the ac run
EOUT vout_sense 0 vout 0 1
XVOUT 0 vout_sense 0 rppd w=0.5u l=10u
EVBG vbg_sense 0 xdut.vbg 0 1
XVBG 0 vbg_sense 0 rppd w=0.5u l=10u

.control
* Every operating point is a 100 us transient from zero at full supply, with no Newton, gmin or
* source stepping first, because those settle the bandgap in no true state. Its steps are held
* to 10 ns, because longer ones stop on a timestep error in Q1 at some corners. The levels,
* read at the ac run's operating point, show the state reached.
optran 0 0 0 10n 100u 0
save v(vout) v(xdut.vbg) v(avdd)
let vout_v = 0
let vbg_v = 0
let psrr_10k_db = 0
let psrr_vbg_10k_db = 0
ac dec 20 100 10meg
let vout_v = @n.xvout.nr1[v]
let vbg_v = @n.xvbg.nr1[v]
* ripple against AVDD at the pins, past the supply's RC pole at 16 kHz
let vout_gain_db = vdb(vout) - vdb(avdd)
let vbg_gain_db = vdb(xdut.vbg) - vdb(avdd)
meas ac vout_ripple_db find vout_gain_db at=10k
meas ac vbg_ripple_db find vbg_gain_db at=10k
let psrr_10k_db = -vout_ripple_db
let psrr_vbg_10k_db = -vbg_ripple_db
print vout_v vbg_v psrr_10k_db psrr_vbg_10k_db

* curves for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psrr_curves.txt vout_gain_db vbg_gain_db
.endc
.end
