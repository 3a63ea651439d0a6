resistor_noise: white noise of a lone rppd and a lone rhigh against 4kTR
* KLU breaks .noise, so this deck goes back to the default solver
.option sparse
* 1 uA through each, to read its value
IRPPD 0 rppd_node DC 1u AC 1
XRPPD rppd_node 0 0 rppd w=1u l=40u
IRHIGH 0 rhigh_node DC 1u AC 1
XRHIGH rhigh_node 0 0 rhigh w=1u l=20u

.control
* results live in the const plot, so create them before the first analysis
let r_rppd = 0
let r_rhigh = 0
let rppd_ratio = 0
let rhigh_ratio = 0
let resistor_noise_ratio = 0
* the noise rows run at the typical corner, 27 C
let absolute_temp = 273.15 + 27

op
let r_rppd = v(rppd_node)/1u
let r_rhigh = v(rhigh_node)/1u

* white density at 1 MHz, where flicker noise is long gone
noise v(rppd_node) IRPPD lin 1 1meg 1meg
let rppd_ratio = onoise_spectrum/sqrt(4*boltz*absolute_temp*r_rppd)
noise v(rhigh_node) IRHIGH lin 1 1meg 1meg
let rhigh_ratio = onoise_spectrum/sqrt(4*boltz*absolute_temp*r_rhigh)

let resistor_noise_ratio = rppd_ratio
print resistor_noise_ratio
let resistor_noise_ratio = rhigh_ratio
print resistor_noise_ratio
.endc
.end
