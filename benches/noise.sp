noise: output noise of the macro from 10 Hz to 1 MHz
* KLU breaks .noise, so this deck goes back to the default solver
.option sparse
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

* voltmeter: a kit resistor whose terminal voltage the model reports after the noise run
EOUT vout_sense 0 vout 0 1
XVOUT 0 vout_sense 0 rppd w=0.5u l=10u

.control
* Every operating point is a 100 us transient from zero at full supply, with no Newton, gmin or
* source stepping first, because those settle the bandgap in no true state. Its steps are held
* to 10 ns, because longer ones stop on a timestep error in Q1 at some corners. ngspice repeats
* it before every analysis, so the printed level is read from the noise run's.
optran 0 0 0 10n 100u 0

* results live in the const plot, so create them before the first analysis
let vout_v = 0
let noise_uvrms = 0

noise v(vout) VAVDD dec 20 10 1meg
let noise_uvrms = onoise_total*1e6
let vout_v = @n.xvout.nr1[v]

* density for the datasheet, from the spectrum plot before the integrated one
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum

print vout_v noise_uvrms
.endc
.end
