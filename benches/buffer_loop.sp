buffer_loop: reference buffer loop gain by a Tian probe between out and fb, bias from bg_core, normal mode
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice
.include ../ip/test_mux.spice
.include ../ip/ref_buffer.spice

* cw sets the decoupling: 129.1u is 25 pF, 134.2u is 27 pF (DAC connected)
.param cw=129.1u fmode=0 vtest=1.05

* supplies through 10 ohm into 1 uF, so that the transient operating point sees a 10 us ramp
VAVDD avdd_src 0 {vdd}
RAVDD avdd_src avdd 10
CAVDD avdd 0 1u
VDVDD dvdd_src 0 {dvdd}
RDVDD dvdd_src dvdd 10
CDVDD dvdd 0 1u

RT4 avdd trim4 10k
RT3 trim3 0 10k
RT2 trim2 0 10k
RT1 trim1 0 10k
RT0 trim0 0 10k

* selects from DVDD-level drivers; force follows fmode
VSEL sel_low 0 0
RSV sel_low sel_vbg 1k
RSP sel_low sel_ptat 1k
RSO sel_low sel_vout 1k
VFORCE force_src 0 {fmode*dvdd}
RSF force_src force 1k

* tester drives ATEST through its source resistance
VTEST atest_src 0 {vtest}
RTEST atest_src atest 100

* the macro's instances, with the buffer's fb opened for the probe
XCORE avdd 0 vg va vb vbg vbgf vptat trim_hi trim_lo ib_ea ib_buf bg_core
XAMP avdd 0 vb va vg ib_ea bg_erramp
XSTART avdd 0 vg bg_startup
XTRIM trim_hi trim_lo trim0 trim1 trim2 trim3 trim4 0 bg_trim
XMUX avdd 0 dvdd vbg vptat vbgf out bufin atest sel_vbg sel_ptat sel_vout force force_hv test_mux
XBUF avdd 0 bufin out fb ib_buf force_hv ref_buffer
XWBUFIN bufin 0 cparasitic c=40f
XWVOUT out 0 cparasitic c=80f
XCDEC out 0 cap_cmim w={cw} l={cw}

* Tian probe: x is the buffer's output side, y the divider's side
VPROBE fb out DC 0 AC 0
IPROBE 0 out DC 0 AC 0

* Saturation probes: a kit device of each input-stage size, held at the terminal voltages of its
* counterpart in the buffer. The model then gives that bias's VDSAT by a name of our own, which an
* extracted buffer, whose instances are renumbered, cannot give.
EDA pda 0 xbuf.da 0 1
EDB pdb 0 xbuf.db 0 1
EHA pha 0 xbuf.ha 0 1
EHB phb 0 xbuf.hb 0 1
ECA pca 0 xbuf.ca 0 1
ECB pcb 0 xbuf.cb 0 1
ESA psa 0 xbuf.sa 0 1
ESB psb 0 xbuf.sb 0 1
EC3A pc3a 0 xbuf.c3a 0 1
EC3B pc3b 0 xbuf.c3b 0 1
EX px 0 xbuf.x 0 1
EY py 0 xbuf.y 0 1
EVCNI pvcni 0 xbuf.vcni 0 1
EINP pinp 0 bufin 0 1
ETAP ptap 0 xbuf.tap 0 1
EAVDD pavdd 0 avdd 0 1
EIBIAS pibias 0 ib_buf 0 1
EIBG pibg 0 xbuf.ibg 0 1
XP1A pca pinp psa 0 sg13_hv_nmos w=20u l=2u
XP1B pcb ptap psb 0 sg13_hv_nmos w=20u l=2u
XPC1A pha pvcni pca 0 sg13_hv_nmos w=8u l=0.5u
XPC1B phb pvcni pcb 0 sg13_hv_nmos w=8u l=0.5u
XP2A psa pda 0 0 sg13_hv_nmos w=8u l=4u
XP2B psb pdb 0 0 sg13_hv_nmos w=8u l=4u
XP3A pc3a pinp psb 0 sg13_hv_nmos w=20u l=2u
XP3B pc3b ptap psa 0 sg13_hv_nmos w=20u l=2u
XPC3A px pvcni pc3a 0 sg13_hv_nmos w=8u l=0.5u
XPC3B py pvcni pc3b 0 sg13_hv_nmos w=8u l=0.5u
XPLA pavdd pha pda 0 sg13_hv_nmos w=4u l=1u
XPLB pavdd phb pdb 0 sg13_hv_nmos w=4u l=1u
XPLSA pda pibias 0 0 sg13_hv_nmos w=2u l=4u
XPLSB pdb pibias 0 0 sg13_hv_nmos w=2u l=4u
XPIA pha pibg pavdd pavdd sg13_hv_pmos w=2u l=4u
XPIB phb pibg pavdd pavdd sg13_hv_pmos w=2u l=4u

* voltmeter: a kit resistor whose terminal voltage the model reports after the ac run, so that
* no separate op run repeats the transient operating point
EOUT pout 0 out 0 1
XVOUT 0 pout 0 rppd w=0.5u l=10u

.control
save out fb vprobe#branch xbuf.tap
let pm_deg = 180
let aol_db = 0
let gbw_mhz = 0
let vout_v = 0
let pm_now = 0
let aol_now = 0
let sat_margin_mv = 0
let margins = 0
let beta = 0
* the first injection's node voltages live here, beside the results
let vx = 0
let vy = 0

* loop gain into 25 pF, then 27 pF with the DAC connected
foreach cw 129.1u 134.2u
  alterparam cw=$cw
  reset
  * Every operating point is a 100 us transient from zero at full supply, re-issued because reset
  * drops it. Steps of 10 ns at most, because longer ones stop on a timestep error in Q1. ngspice
  * repeats it before every analysis, so the levels are read from the first ac run's.
  optran 0 0 0 10n 100u 0
  alter @vprobe[acmag]=1
  alter @iprobe[acmag]=0
  ac dec 20 10 1g
  let vout_v = @n.xvout.nr1[v]
  print vout_v

  * least VDS - VDSAT over the probes, in the order xp1a xp1b xpc1a xpc1b xp2a xp2b xp3a
  * xp3b xpc3a xpc3b xpla xplb xplsa xplsb xpia xpib. The kit's PMOS gives both as magnitudes.
  let margins = vector(16)
  let margins[0] = @n.xp1a.nsg13_hv_nmos[vds] - @n.xp1a.nsg13_hv_nmos[vdss]
  let margins[1] = @n.xp1b.nsg13_hv_nmos[vds] - @n.xp1b.nsg13_hv_nmos[vdss]
  let margins[2] = @n.xpc1a.nsg13_hv_nmos[vds] - @n.xpc1a.nsg13_hv_nmos[vdss]
  let margins[3] = @n.xpc1b.nsg13_hv_nmos[vds] - @n.xpc1b.nsg13_hv_nmos[vdss]
  let margins[4] = @n.xp2a.nsg13_hv_nmos[vds] - @n.xp2a.nsg13_hv_nmos[vdss]
  let margins[5] = @n.xp2b.nsg13_hv_nmos[vds] - @n.xp2b.nsg13_hv_nmos[vdss]
  let margins[6] = @n.xp3a.nsg13_hv_nmos[vds] - @n.xp3a.nsg13_hv_nmos[vdss]
  let margins[7] = @n.xp3b.nsg13_hv_nmos[vds] - @n.xp3b.nsg13_hv_nmos[vdss]
  let margins[8] = @n.xpc3a.nsg13_hv_nmos[vds] - @n.xpc3a.nsg13_hv_nmos[vdss]
  let margins[9] = @n.xpc3b.nsg13_hv_nmos[vds] - @n.xpc3b.nsg13_hv_nmos[vdss]
  let margins[10] = @n.xpla.nsg13_hv_nmos[vds] - @n.xpla.nsg13_hv_nmos[vdss]
  let margins[11] = @n.xplb.nsg13_hv_nmos[vds] - @n.xplb.nsg13_hv_nmos[vdss]
  let margins[12] = @n.xplsa.nsg13_hv_nmos[vds] - @n.xplsa.nsg13_hv_nmos[vdss]
  let margins[13] = @n.xplsb.nsg13_hv_nmos[vds] - @n.xplsb.nsg13_hv_nmos[vdss]
  let margins[14] = @n.xpia.nsg13_hv_pmos[vds] - @n.xpia.nsg13_hv_pmos[vdss]
  let margins[15] = @n.xpib.nsg13_hv_pmos[vds] - @n.xpib.nsg13_hv_pmos[vdss]
  let margins = 1e3*margins
  let sat_margin_mv = vecmin(margins)
  echo saturation margins in mV, xp1a to xpib: $&margins
  print sat_margin_mv

  let vy = v(fb)
  let vx = v(out)
  * the divider's ratio, tap over fb, at the lowest frequency
  let beta = real(v(xbuf.tap)[0]/v(fb)[0])
  alter @vprobe[acmag]=0
  alter @iprobe[acmag]=1
  ac dec 20 10 1g
  let tv = -vx/vy
  let iy = -i(vprobe)
  let ti = -(iy - 1)/iy
  let loop = (tv*ti - 1)/(2 + tv + ti)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let aol = loop_db - db(beta)
  meas ac fc when loop_db=0 fall=1
  meas ac phase_c find loop_deg at=fc
  meas ac fu when aol=0 fall=1
  let pm_now = 180 + phase_c
  let aol_now = aol[0]
  echo decoupling $cw beta $&beta pm $&pm_now aol $&aol_now crossover $&fc
  if aol_db = 0
    set wr_singlescale
    set wr_vecnames
    wrdata loop_gain.txt loop_db loop_deg
  end
  if pm_now < pm_deg
    let pm_deg = pm_now
  end
  if aol_db = 0
    let aol_db = aol_now
    let gbw_mhz = fu/1e6
  end
  destroy all
end
print pm_deg aol_db gbw_mhz
.endc
.end
