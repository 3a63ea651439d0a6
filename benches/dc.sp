dc: output level at mid code from a short start-up transient, and the buffer's own error
VAVDD avdd_src 0 PWL(0 0 10u {vdd})
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 PWL(0 0 10u 0 12u {dvdd})
RDVDD dvdd_src dvdd 1
RMETER atest 0 1G

.include macro_idle.inc
.include misabref_tac.inc

.control
save v(vout) v(xdut.bufin) v(xdut.xbuf.tap)
* steps held to 20 ns: with 100 ns one sample in thirty stopped on a timestep error while the
* extracted buffer slews VOUT up
tran 20n 50u 0 20n uic

* the gain is the divider's own ratio, so the error is the buffer's offset seen at VOUT
meas tran vout_v avg v(vout) from=48u to=50u
meas tran bufin_v avg v(xdut.bufin) from=48u to=50u
meas tran tap_v avg v(xdut.xbuf.tap) from=48u to=50u
let gain = vout_v/tap_v
let buffer_error_mv = 1000*(vout_v - gain*bufin_v)
print vout_v bufin_v gain buffer_error_mv
.endc
.end
