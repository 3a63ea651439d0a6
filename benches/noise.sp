noise: output noise of the macro from 10 Hz to 1 MHz, and the resistors' thermal noise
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

* lone resistors, 1 uA through each to read their value
IRPPD 0 rppd_node DC 1u AC 1
XRPPD rppd_node 0 0 rppd w=1u l=40u
IRHIGH 0 rhigh_node DC 1u AC 1
XRHIGH rhigh_node 0 0 rhigh w=1u l=20u

.control
* Every operating point is a 100 us transient from zero at full supply, with no Newton, gmin or
* source stepping first, because those settle the bandgap in no true state. Its steps are held
* to 10 ns, because longer ones stop on a timestep error in Q1 at some corners. The printed
* levels show the state reached.
optran 0 0 0 10n 100u 0

* results live in the const plot, so create them before the first analysis
let vout_v = 0
let r_rppd = 0
let r_rhigh = 0
let rppd_ratio = 0
let rhigh_ratio = 0
let noise_uvrms = 0
let resistor_noise_ratio = 0
* the noise rows run at the typical corner, 27 C
let absolute_temp = 273.15 + 27

op
let vout_v = v(vout)
let r_rppd = v(rppd_node)/1u
let r_rhigh = v(rhigh_node)/1u

* white density at 1 MHz against 4kTR, where flicker noise is long gone
noise v(rppd_node) IRPPD lin 1 1meg 1meg
let rppd_ratio = onoise_spectrum/sqrt(4*boltz*absolute_temp*r_rppd)
noise v(rhigh_node) IRHIGH lin 1 1meg 1meg
let rhigh_ratio = onoise_spectrum/sqrt(4*boltz*absolute_temp*r_rhigh)

noise v(vout) VAVDD dec 20 10 1meg
let noise_uvrms = onoise_total*1e6

* density for the datasheet, from the spectrum plot before the integrated one
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_density.txt onoise_spectrum

let resistor_noise_ratio = rppd_ratio
print resistor_noise_ratio
let resistor_noise_ratio = rhigh_ratio
print resistor_noise_ratio
print vout_v noise_uvrms
.endc
.end
