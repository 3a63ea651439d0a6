follower_loop: the input followers' own loops, by an AC current into ha and hb, normal mode
.include ../ip/bg_core.spice
.include ../ip/bg_erramp.spice
.include ../ip/bg_startup.spice
.include ../ip/bg_trim.spice
.include ../ip/test_mux.spice
.include ../ip/ref_buffer.spice

* apart sets the tap against bufin: 0 at rest, -77 mV and +77 mV for a kick's input step
.param apart=0 vtest=1.05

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

* selects low from DVDD-level drivers
VSEL sel_low 0 0
RSV sel_low sel_vbg 1k
RSP sel_low sel_ptat 1k
RSO sel_low sel_vout 1k
RSF sel_low force 1k

* tester drives ATEST through its source resistance
VTEST atest_src 0 {vtest}
RTEST atest_src atest 100

XCORE avdd 0 vg va vb vbg vbgf vptat trim_hi trim_lo ib_ea ib_buf bg_core
XAMP avdd 0 vb va vg ib_ea bg_erramp
XSTART avdd 0 vg bg_startup
XTRIM trim_hi trim_lo trim0 trim1 trim2 trim3 trim4 0 bg_trim
XMUX avdd 0 dvdd vbg vptat vbgf out bufin atest sel_vbg sel_ptat sel_vout force force_hv test_mux
XBUF avdd 0 bufin out out ib_buf force_hv ref_buffer
XWBUFIN bufin 0 cparasitic c=40f

* The output is held at the level that puts the tap apart from bufin, so the main loop is open
* and the output stage carries the class-AB current of that input step.
BHOLD out 0 V = (v(bufin) + {apart})*30/26

* the followers' high nodes, each driven by its own current
IINJA 0 xbuf.ha DC 0 AC 1
IINJB 0 xbuf.hb DC 0 AC 1

* voltmeter of the input step: a kit resistor whose terminal voltage is read after the ac run
ESTEP pstep 0 xbuf.tap bufin 1
XVSTEP 0 pstep 0 rppd w=0.5u l=10u

.control
save xbuf.da xbuf.db
let peaking_db = 0
let step_error_mv = 0
let response = 0
let response_kohm = 0

* Each operating point is a 100 us transient from zero in steps of 10 ns at most, re-issued
* because reset drops it. The response of da (db) to the current into ha (hb) is flat below the
* loop's crossover, and its peaking over the 1 kHz value shows the loop's own margin.
foreach apart 0 -0.077 0.077
  alterparam apart=$apart
  reset
  optran 0 0 0 10n 100u 0
  ac dec 20 1k 1g
  let step_error_mv = 1000*abs(@n.xvstep.nr1[v] - $apart)
  print step_error_mv
  * The 1 kHz response is about 1/gm of the sink's share when the follower's loop is closed, and
  * far larger or smaller when it is open or off, so it is printed as the loop's level.
  foreach node xbuf.da xbuf.db
    let response_kohm = mag(v($node)[0])/1e3
    let response = db(mag(v($node))/mag(v($node)[0]))
    let peaking_db = vecmax(response)
    echo input step $apart node $node
    print response_kohm peaking_db
  end
  destroy all
end
.endc
.end
