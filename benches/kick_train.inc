* kick train around misabref: supplies, meter and the 2 pF DAC at 1 MHz (the deck sets ramp, tkick)
* supplies, DVDD after AVDD
VAVDD avdd_src 0 PWL(0 0 {ramp} {vdd})
RAVDD avdd_src avdd 1
VDVDD dvdd_src 0 PWL(0 0 {ramp} 0 {ramp+5u} {dvdd})
RDVDD dvdd_src dvdd 1

* ATEST idle behind the tester's meter
RMETER atest 0 1G

* DAC: 2 pF connected at t, opened at t + 600 ns, discharged until t + 950 ns
XCDAC dac 0 cap_cmim w=36.5u l=36.5u
XMCONN vout conn dac 0 sg13_hv_nmos w=40u l=0.45u ng=4
XMDIS dac dis 0 0 sg13_hv_nmos w=10u l=0.45u ng=2

* switch drivers, on their own supply so that AVDD carries only the macro
VDRV vdrv 0 PWL(0 0 {ramp} {vdd})
VCONN conn_in 0 PULSE({vdd} 0 {tkick} 2n 2n 600n 1u 10)
RCONN conn_in conn_gate 50
XPC conn conn_gate vdrv vdrv sg13_hv_pmos w=8u l=0.4u
XNC conn conn_gate 0 0 sg13_hv_nmos w=4u l=0.45u
VDIS dis_in 0 PULSE({vdd} 0 {tkick+610n} 2n 2n 335n 1u 10)
RDIS dis_in dis_gate 50
XPD dis dis_gate vdrv vdrv sg13_hv_pmos w=4u l=0.4u
XND dis dis_gate 0 0 sg13_hv_nmos w=2u l=0.45u

