Design review
=============

The plan was reviewed before any sizing by reviewers who had not written it and who worked
concrete cases by hand on the kit's model cards. A second reading of the plan against the
specification added five cases (R-1 to R-5). Every finding below held for the plan, and each
changed the plan or the benches. No limit of the specification was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR-1
     - The npn13G2 card puts the zero-TC point of VBE plus a PTAT term near 1.04 V. A unity-gain
       output trimmed to 1.200 V needs R2/R1 near 9.2 and drifts by about 450 ppm/C.
     - serious
     - The core runs at its own zero-TC voltage V0 and the buffer has a fixed gain of 1.200/V0
       from an rppd divider. The trim acts on R2 only.
     - Core sweep at three ratios in the design notes; rows tc and vout_corners.
   * - DR-2
     - With vg driven from a ground-referenced stage and a 16 kHz filter, AVDD ripple at 10 kHz
       reaches vbg almost unattenuated (26 to 38 dB), and the core and buffer shares add in
       phase.
     - serious
     - vg is referenced to AVDD (PMOS input pair, folded first stage, PMOS common-source second
       stage) and the core mirrors are cascoded. Budget 55 dB at vbg and 55 dB in the buffer,
       added in amplitude.
     - psrr bench, both nodes from one AC run; bg_loop prints its crossover.
   * - DR-3
     - The one-point trim turns the buffer's input offset into slope (2.8 ppm/C per mV at VOUT).
       Input devices of the letter's size give 7 to 8 mV sigma and 62 to 70 ppm/C.
     - serious
     - Input-path NMOS of at least 30 um2 each (sigma 2.5 mV) and error amplifier inputs of
       several hundred um2 (sigma 0.3 mV).
     - Row tc_mismatch; the dc bench prints VOUT minus gain times bufin for each sample.
   * - DR-4
     - At 0.8 V and -40 C the flipped followers cannot carry force mode, and a class-A fallback
       inside the budget slews below 1 V/us.
     - serious
     - A PMOS input pair switched on by FORCE alone, with at least 250 uA of output current at
       the slow corner. Its current counts in force mode only.
     - Row slew_rate at slow; rows buffer_window and force_tracking at every corner;
       supply_current with the pair in the netlist.
   * - DR-5
     - Controller flops wake at random while DVDD ramps with RST_N high. Half of the one-hot
       states set FORCE, and SEL_VOUT with FORCE lets VOUT run away.
     - serious
     - The 1010 key is stored with the decoded selects, and a select pin needs its flop, the
       stored key and the other selects clear. The mux enforces exclusivity in the AVDD domain,
       and its level shifters hold every test switch open while DVDD is absent.
     - Controller testbench (rows logic_bench and logic_reset): random flop contents with RST_N
       low while DVDD ramps, and every state of the key and select flops with RST_N high, of
       which 4 of 256 set a select. The startup bench with DVDD first holds the controller in
       its reset view, so it shows the mux's level shifters with DVDD late, not a random
       power-up of the flops.
   * - DR-6
     - A 10 us output filter still drifts through the kick train at slow (0.45 of the start
       error), and a clean start would need 137 us.
     - serious
     - Rf times Cf of about 2 us. The kick bench waits nine time constants after vbg is up and
       prints the drift before the first kick.
     - Row kick_drift (0.1 mV over 9.5 us) at every corner.
   * - DR-7
     - A sample at t + 500 ns fell on the DAC switch's opening edge, so charge injection of up
       to 0.7 mV entered the figure.
     - minor
     - The DAC opens at t + 600 ns and is discharged until t + 950 ns.
     - kick bench timing.
   * - DR-8
     - Observing vbg with ATEST at 0 V behind 100 pF pulls vbg down and VOUT follows for over
       100 us. A 10 MOhm meter reads 17 mV low.
     - minor
     - The tester presets ATEST, uses a meter of 1 GOhm or more and waits 100 us.
     - Row mux_observe_recovery.
   * - DR-9
     - Leaving force mode with ATEST at 0.8 V shares charge with Cf, and any overlap of the force
       and vbgf switches lets the tester drive Cf.
     - minor
     - Break-before-make between the force and vbgf paths. The tester sets ATEST near bufin
       before leaving force.
     - Row mux_force_exit.
   * - DR-10
     - A plain observe gate leaks up to 7 nA/um at 125 C into the 116 kOhm vbg node with ATEST
       at 0 V, about 8 ppm/C.
     - minor
     - Every observe and force path is a T-switch with its middle node held near the isolated
       node's level.
     - tc_trim holds ATEST low through the tester load, so the leakage is in row tc at fast.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The start-up rows time VOUT to 1 % of its own final value, so a core stuck in a
       low-current state at 0.3 V passes them.
     - serious
     - The startup bench runs both supply orders at both ramps and prints the final level.
     - Row startup_vout (1.164 to 1.236 V) at every corner and both ramps.
   * - R-2
     - The buffer's loop was closed inside ref_buffer, so an extracted netlist would leave no
       place for the loop probe.
     - serious
     - ref_buffer has the port fb at the top of its divider. misabref joins fb to out, and
       buffer_loop breaks the loop there.
     - buffer_loop bench.
   * - R-3
     - The force pair raises the loop's transconductance about three times, so a buffer that
       just meets 65 degrees in normal mode could fall under 40 degrees in force mode.
     - serious
     - The loop is also measured with FORCE high at inputs of 0.8, 1.2 and 1.6 V.
     - Row buffer_pm_force (60 degrees) at every corner.
   * - R-4
     - At 27 C the followers' upper edge lies at 1.5 V or lower, so a 1.6 V force level is outside
       it and nothing required VOUT to follow there.
     - serious
     - The PMOS pair carries the whole force range from 0.8 to 1.6 V. In force mode the
       followers' bias and gates are switched off, so out-of-range followers cannot pull on
       the output.
     - Row force_tracking (10 mV) at every corner.
   * - R-5
     - cm_range swept through force mode, so the PMOS pair hid the normal-mode window, whose lower
       edge may pass V0 at slow.
     - serious
     - The window is swept on ref_buffer alone with force_hv low. The force sweep is a separate
       row.
     - Row buffer_window (100 mV from V0 to either edge) at every corner.

Corners and mismatch
--------------------

A rerun of the first cut at the slow corner and over mismatch samples found the cases below.
Each was fixed at its cause. The run named in the last column shows the fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-6
     - At slow with the 1 ms ramp, the transient stopped near AVDD = 0.69 V ("timestep too
       small"). The break-before-make pair of test_mux was a cross-coupled latch, which resolved
       regeneratively while AVDD rose through the thresholds, and the T-switch middle nodes
       floated and then snapped to their level in picoseconds.
     - serious
     - Both break-before-make delays are fed forward from force_hv and force_n, with no path
       through the other side's gates. Every middle node carries 50 fF.
     - Row startup_slow_ramp and startup_vout at slow (startup, 1 ms ramp, both supply orders).
   * - R-7
     - Op-based benches started from generated guesses that chose their corner by the value of
       dvdd, so mismatch samples and changed circuits started from guesses made for another
       state. Force mode found no operating point at slow, and 23 of 30 tc samples failed.
     - serious
     - The guesses, their generator and its tests are removed. Benches that need an operating
       point take a 200 us transient from zero at full supply (``optran``, 10 ns steps), and
       tc_trim, cm_range and dc use start-up transients with ``uic``. Every bench prints the
       level it reached.
     - Every op-based row at typical, slow and fast; tc_mismatch and vout_untrimmed over 30
       samples.
   * - R-8
     - One tc point at 95 C came from ngspice's short transient fallback (VOUT 1.104 V) and
       set the 506 ppm/C figure.
     - serious
     - tc_trim prints VOUT at every temperature.
     - Row tc_level (1.164 to 1.236 V) at every corner.
   * - R-9
     - After the trim, VOUT rose steadily with temperature (38.7 ppm/C at typical). The buffer's
       static error of 4.2 mV made the trim set vbg 5 mV above the core's zero-TC level.
     - serious
     - The trim ratio and the divider are set for the macro as a whole: R2/R1 was 6.15 at code
       16 (6.82 once the bipolars were split for the untrimmed spread), and the gain is
       1 + 4/26, so that the trimmed output sits at the flat top of its curve.
     - Rows tc and tc_mismatch (tc_trim).
   * - R-10
     - The force-mode operating point failing at slow voided the normal-mode loop figures of the
       same deck.
     - serious
     - Force mode has its own bench, buffer_force.
     - Rows buffer_pm (buffer_loop) and buffer_pm_force (buffer_force).
   * - R-11
     - A start-up run that stopped early still printed a final level (4.8e-5 V), and the AVDD
       source of the second supply order repeated PWL points.
     - minor
     - Figures are taken only from a run that reaches its end, and the sources have distinct
       points.
     - startup bench, rows startup and startup_vout.
   * - R-12
     - Benches drove TRIM[4:0] at DVDD level, and nothing said which level the pins need. The
       bypass switches' sources sit near 0.7 V.
     - minor
     - Every bench drives TRIM[4:0] at AVDD level, and the README's pin table gives the level
       of every pin.
     - README, pin table.
   * - R-13
     - Observe VBG pulled vbg down through the tester's 100 pF, and VOUT followed for 102.8 us at
       slow.
     - serious
     - Observe VBG also opens the vbgf path, and bufin holds on 8 pF behind a switch that
       opens in force mode, so the hold neither slows the force path nor drifts by more than
       0.5 mV at 125 C.
     - Row mux_observe_recovery (mux).

Review of the landed macro
--------------------------

A review of the landed macro read its netlists, benches, waveforms, controller and datasheet,
and looked for rows that pass whatever the circuit does. Each case below got a run or a test
that would have caught it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - RL-1
     - At ff, 125 C and 3.6 V the followers' input cascode XMC1A had 19 mV across it against a
       VDSAT of about 180 mV, and XM1A's drain sat 110 mV from XM3A's. The cascode gate rose
       with a PTAT drop while da fell with temperature. No row saw it, because buffer_window
       judges closed-loop gain and the divider sets the open-loop gain.
     - serious
     - Sink, input device and cascode do not fit under VGS2 at ff and 125 C, so the followers'
       input devices have no cascode. XMC3A/B take their gate from replicas of XMC3A and XM2A,
       which hold XM3A's drain at da like XM1A's, and the sinks are 8 um wide.
     - Row buffer_saturation (least VDS - VDSAT over XM1A/B, XM2A/B, XM3A/B and XMC3A/B,
       buffer_loop) at every corner, buffer_saturation_drawn in the drawn buffer's
       configuration, and buffer_loop at the crossings of ``make crossings``.
   * - RL-2
     - With the controller never leaving normal mode, mux_observe_recovery and mux_force_exit
       read 0 us and passed, ATEST and VOUT were printed in the test modes but judged by no row,
       slew and cm_range proved no force entry, and the force-exit window ended at its own
       reference point.
     - serious
     - A level is judged in every mode entered: ATEST in observe VBG within the bg_level
       window, VOUT against the divider's gain times ATEST in force mode, VOUT back in normal
       mode. Timed windows are 105 us, so a VOUT that never returns reads 105 us. The return
       from observe VBG is timed too.
     - Rows mux_observe_vbg_level, mux_observe_exit, mux_vbg_release, mux_observe_vout,
       mux_normal_level and mux_force_level (mux) at every corner, cm_range_force_level, and
       slew_force_level at slow. A copy of the mux deck with RST_N held low fails them.
   * - RL-3
     - The production test drove ATEST at 1.05 V while observe VOUT was still loaded (the source
       fights VOUT through the observe switch, about 150 uA), then loaded 0xA4 from 0xA3, a
       change of three mode bits, and no bench ran that sequence.
     - serious
     - The procedure goes through 0xA0 between test modes, presets the source before each load
       (below each observe window, so that a switch that stays open fails the reading), turns
       it off in observe modes, waits 100 us, and reads VOUT at its pin in force mode.
     - mux bench, which runs the procedure's observe VOUT, normal, force and normal frames with
       the procedure's source and meter (rows mux_observe_vout, mux_normal_level,
       mux_force_level). Without the normal load the source pulls VOUT 26.9 mV low and
       mux_normal_level fails.
   * - RL-4
     - Over the kick train VOUT rose 0.177 mV above its level before the first kick at
       t + 950 ns after the tenth kick (0.188 mV at slow), most of kick_error. The 2.048 V range
       would scale it by about three.
     - minor
     - Runs with ideal DAC switches, without Cbat and with 40 kicks showed that the charge
       R_large passes during a kick returns through Cbat and pulls on x and da. R_large is now
       4 MOhm and Cbat 2 pF, which halves the steady shift (0.087 against 0.163 mV after 40
       kicks) and keeps the dynamic gates. Static gates would remove it too, but the
       specification asks for the dynamically biased cascodes.
     - Row kick_error at every corner (kick: 0.239, 0.266 and 0.228 mV, CI run), and the kick
       experiments in the design notes.
   * - RL-5
     - The selects decoded the stored frame at the pins, so a load that changes several bits
       (0xA5 to 0xA0, 0xA1 to 0xA2, 0xA3 to 0xA4) could pulse FORCE, SEL_VOUT or SEL_VBG. The
       zero-delay RTL testbench could not see it. Select flops alone, the first repair, selected
       a test mode in 15 of 16 random power-up states.
     - serious
     - Four select flops loaded from a decode of the shift register and four key flops, cleared
       by RST_N. Each pin ANDs its flop with the stored key, the other selects' complements and
       RST_N, whose changing inputs all move one way at a load.
     - Row logic_bench: the testbench's gate-netlist run with random flop delays, where a select
       may change once within 5 ns of a load, and the count of random key and select states
       that set a pin (4 of 256). The first controller fails it with 988 failures.
   * - RL-6
     - With the testbench's power-up presets removed, TDO stayed X through the whole 20 us reset
       and reset_unknown_outputs still read 0.
     - minor
     - TDO is gated by RST_N. The testbench checks every output whenever RST_N is low, and one
       copy in the RTL run and every flop in the netlist run start unknown.
     - Row logic_reset.
   * - RL-7
     - The flow timed setup only at the slow library and hold only at the fast one, and
       ``make logic-bench`` exited 0 when the testbench reported failures.
     - minor
     - Each timing session reports setup and hold at its library. ``make logic-bench`` and
       ``make flow`` fail on a missed figure; signoff's benches run the -figures targets,
       because signoff reads no figure from a command that exits non-zero.
     - Rows flow_setup, flow_hold_slow, flow_setup_fast and flow_hold; tac_shift_lsb_first is
       still caught.
   * - RL-8
     - ``make`` on a fresh clone failed: the kick bench needs the drawn buffer's GDS and the
       controller's compiled RTL, and the target built neither.
     - minor
     - The kick target builds the layout and the RTL first.
     - ``make`` in a fresh clone, which prints the kick figures.
   * - RL-9
     - signoff/pending gave layout_rule_script a reason that read as if the part were built.
     - minor
     - The row names the specification's own script as not built, with its reason.
     - signoff/pending, printed by every CI run.
   * - RL-10
     - Stale figures and comments: R2/R1 of 6.15 in the README and R-9, force tracking and the
       window at slow called open, vbg's source resistance at 150 kOhm, the flow rows under
       Typical and bg_loop labelled with an extracted buffer in the datasheet tables, DR-5
       claiming power-up coverage from a run that uses the controller's reset view, vcp put at
       AVDD - 1.7 V, the mux switch named in bg_loop that is not there, no word on driving
       RST_N or on the DVDD pins' levels, and two noise figures left unexplained.
     - minor
     - Each corrected in its place. vbg's source resistance is 89 to 106 kOhm (an AC run of the
       core at the fast and slow corners). The datasheet tables name an extracted cell only
       where a bench's netlist holds it, and list the controller's rows apart.
     - tests/test_datasheet_tables.py (a bench without the drawn cell, a bench without its
       netlist), and this reading.
   * - RL-11
     - The whole CI took 25 to 32 minutes, 60 % of it in tc_trim.
     - minor
     - KLU for every run but the noise analyses, levels read at the operating point of the ac
       and noise runs instead of a separate op, six temperatures in tc_trim instead of twelve
       (the box within 0.5 ppm/C of the 15 C grid on every corner and supply run and the worst
       mismatch sample), its level rows judged on the supply runs so that no extra run is made,
       and the resistor noise check in a deck of its own.
     - The CI run (16 min 42 s, 108 CPU minutes) and the CPU time of each bench in the design
       notes.

Cascoded followers' return
--------------------------

The plan of the buffer's input stage with the followers' cascodes back (doc/plan.rst, Reference
buffer input stage) went to three reviewers who had no part in it and got only the
specification, the first plan and the changed section. One hunted faults in ordinary operation,
one at limits and mode changes, and one against the budgets. They worked cases by hand on the
kit's model cards, on ngspice runs of single kit devices, and on one-follower decks that they
built from the plan's tables. None of them simulated the project's netlists. They found no
serious fault, and the plan was fixed as below before the netlist changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - CF-1
     - The plan put the level shift's doublet between 5 and 15 MHz, above the buffer's 2.2 MHz
       crossover. With 1.5 pF its own formula gives a pole near 2 MHz and a zero near 3.3 MHz,
       on the crossover at every corner (all three reviewers), and the plan gave the buffer's
       phase margin only at typical and not for the chosen capacitor.
     - minor
     - The plan gives the doublet from gm + gmb, C(da) and CLS, and CLS was chosen from a sweep
       of the buffer's phase margin, the follower's peaking and the kick's recovery at typical
       and fast with the drawn wiring's loads. 1 pF kept more margin but left a kick recovery
       that the model's two-pole loop does not carry, so CLS stays 1.5 pF.
     - Rows buffer_pm and buffer_pm_drawn at every corner (buffer_loop, extracted buffer), and
       buffer_loop at the crossings.
   * - CF-2
     - The follower's bandwidth does not stay near today's: it rises by about 1.45 times, and
       the NMOS half of the output path gains about 1.7 dB at the crossover, which moves the
       buffer's margin.
     - minor
     - The plan's Speed line and the follower section say so, and name the buffer's margin as
       the gate on CLS, not the follower's peaking.
     - Row buffer_pm; kick prints the error 80 ns after each kick.
   * - CF-3
     - The peaking depends on C(da), which the plan gave as about 1 pF. With 1 pF on da a
       reconstruction gave 1.1 to 1.35 dB at 1.5 pF, not 0.19 dB. The plan's figure fits
       C(da) near 0.66 pF.
     - minor
     - The plan states C(da) from the netlist (XMNO's and XM2A's gates with Cbat in series with
       vcn0, about 0.66 pF) and the drawn wiring's share (about 0.1 pF).
     - Rows follower_peaking and follower_peaking_drawn on the extracted buffer, at rest and at
       both input steps, every corner.
   * - CF-4
     - XMIA's VDSAT is 0.47 to 0.50 V hot, not 0.36 V, and the level shift spends the room
       above ha that XMIA needs.
     - minor
     - The plan quotes 0.27 to 0.50 V. buffer_loop probes XMIA/B as well.
     - Rows buffer_saturation and buffer_saturation_drawn.
   * - CF-5
     - The input window's lowest crossing, ss MOS with bcs passives at 125 C and 3.0 V, is not
       among those of ``make crossings``, and it sits about 9 mV below the one that already
       misses its own 100 mV.
     - minor
     - The crossing is added to ``make crossings``. The level shift does not move the window's
       lower edge, so its figure joins crossing_window in signoff/pending.
     - cm_range at that crossing (design notes).
   * - CF-6
     - The plan counted ten new NMOS. There are eight (XMC1A/B, XMLA/B, XMLSA/B, XMHUA/B).
     - minor
     - Corrected.
     - This reading.
   * - CF-7
     - With the tap 77 mV below bufin the unchanged sink XM2B leaves saturation by up to 59 mV
       at slow and at ss with bcs passives, during a kick.
     - minor
     - None. It raises db by about 13 mV and the follower recovers before the sample. It is
       the window's lower edge, which the level shift does not move.
     - Row kick_error at every corner.

Checked by the reviewers and found to hold: the operating point of the stack at the ten
corners, the drains of XM1A and XM3B at one level, the output mirror ratio of 4, every new
device saturated at the 77 mV input steps, the 2 uA sink with the capacitor settling da as well
as today's follower by 300 to 500 ns, no latched state while Ib flows, the force-mode
pull-downs and the exit from force mode, leakage into ha at 125 C (about 2 uV of offset), the
supply current (71.0 uA at typical), the noise (the level shift adds under 1 % of the
follower's), the offset of the level shift and the cascodes (under 20 uV at sa), and the CI
time.

Review of the drawn buffer and the model
----------------------------------------

A review of the drawn ref_buffer built the GDS from a clean clone, logged its PCells and tracks,
measured its shapes and read the CI run's DRC, LVS and extraction. A review of the Python model
ran its tests, derived its equations again by hand and changed its code in copies to see which
tests failed. DRC and LVS were clean, and the cases below are those that they cannot see. Each
got a run or a test that would have caught it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DB-1
     - The whole NMOS row and its ties reached the avss track and pin through one Metal2 riser,
       0.2 by 37.6 um with one Via2, in the middle of the block. Force mode returns about
       0.53 mA steady and 0.75 mA while slewing down, above the kit's rating for that width and
       via, and the rail sat about 24 mV above the pin in force mode.
     - serious
     - Both supply pins sit on the row rails (3 um of Metal1 and Metal2, rated 9 mA), and no
       riser leaves a rail away from its pin. The channel's avss and avdd tracks carry only the
       divider and the level shifts' drains.
     - ``make layout-check`` (rail rating at 1 mA, risers within 2 um of the pin, stubs of
       XMFO and XMPO), and its planted fault avss_riser_mid_row.
   * - DB-2
     - The divider's lowest unit joined the avss track between the pin and that riser, so out
       moved by about -1.4 mV in force mode and by -0.1 to -0.2 mV while the output sinks.
     - serious
     - R_low's end, XCLO and the resistor dummies return on the channel's avss track, which
       carries nothing else and drops onto the rail at the pin.
     - ``make layout-check`` and avss_riser_mid_row, which joins the row to that track.
   * - DB-3
     - The input array's order D 1A 3B 3A 1B 1B 3A 3B 1A D had coinciding centroids, but the
       two middle units merged into one four-finger PCell, so the distance from gate to
       diffusion edge was 0.34/2.72 um for 1A, 2.72/0.34 for 3B, 0.34/7.48 for 3A and 2.72/5.10
       for 1B. XMPX sat at a diffusion edge while XMPO's fingers were inside, and XM2A was a
       separate finger beside XMNO's.
     - serious
     - Every input unit is a two-finger PCell of its own, at one gap from its neighbours. XMPX
       and XMPY sit in the middle of XMPO's diffusion and XM2A and XM2B in the middle of XMNO's,
       at the 4 um unit width, with dummies on the shared diffusion.
     - ``make layout-check`` (every netlist device drawn exactly once at its size), its planted
       fault input_unit_dropped_placement, lvs with input_unit_dropped, and
       tests/test_layout.py.
   * - DB-4
     - The tap track runs about 400 um to the capacitors and extracts at about 0.1 pF, which
       XCLO left out. The divider's ratio above its doublet was 0.969 of its DC ratio, a doublet
       of about 330 ns in the kick's tail.
     - minor
     - XCLO sized on the extracted netlist, 0.29 pF (14 um square). v(tap)/v(fb) holds within
       0.1 percent of its DC value to 3 MHz, and the force-mode step at slow keeps 13.9 V/us.
     - block_divider_fast_ratio of the model bench (1.003, typical), kick_error, buffer_pm and
       slew_rate at every corner they run.
   * - DB-5
     - vcp0 and vcn0 (4 MOhm nodes) ran beside out and fb, 26 fF from vcp0 to fb. avdd had no
       pin shape. R_large drawn in segments adds the heads of every segment.
     - minor
     - vcp0 and vcn0 lie at the top of the channel beside the divider's return (0.05 fF to fb).
       AVDD's pin sits on the PMOS rail. The segments are shortened so that the drawn R_large
       equals the netlist's.
     - The extraction (coupling), lef and lvs of signoff, and the resistance check of ``make
       layout-check`` with tests/test_layout.py.
   * - MD-1
     - The model's buffer runs used an ideal 4 uA bias and an input of 1.2 x 26/30 typed in, so
       no fault upstream moved a model figure, and bias_mirror_length_typo was caught only
       through that blind spot. Capacitor sizes and the kick timing were typed twice.
     - serious
     - The model's core run goes first and prints the bias current into the buffer's diode
       (a 0 V sense source) and bufin, and the buffer's runs take both. The bench reads the
       capacitors and the kick timing from the bench files and stops on a missing or repeated
       line.
     - Row model_bias_level (4.12 uA at typical, 17.3 uA with the planted fault, which now
       names this row), and the bench-file cases of tests/test_model_bench.py.
   * - MD-2
     - No test covered the SAR's INL. Halving the bit time, dropping the DAC load or doubling
       the DAC capacitance left every test green.
     - minor
     - A known-answer test with a linear single-pole buffer, whose error at the MSB decision is
       -V (C/4)/(Cnet + C/4) exp(-tb/tau), checks INL(512) within 2 percent at 2 and 4 pF. The
       INL is computed only from codes that rise along the ramp.
     - tests/test_model.py (each of the three mutations fails it).
   * - MD-3
     - tests/test_model_kick.py typed in transistor figures of an earlier circuit and judged the
       20 percent settling agreement again, which is model_settling's task, and one check
       (``abs(end - 0.177 mV) < 0.2 mV``) passed at 0.
     - minor
     - Replaced by known answers of the model's own equations: a kick on a two-pole linear loop,
       the charge-sharing droop of every kick of a train, and the divider doublet's tail from
       the exact solution of its three states.
     - tests/test_model_kick.py.
   * - MD-4
     - The model was compared with the transistors only at the 1 mV settling time, not at
       t + 80 ns, where the SAR decides its MSB and which sets the INL.
     - minor
     - The bench prints both errors at t + 80 ns (worst of the ten kicks) and their difference
       beside settle_error_pct, with no row.
     - Model bench (transistor_error_80ns_mv, model_error_80ns_mv, error_80ns_diff_pct).

The planted layout fault input_unit_dropped still fails lvs, and the drawn buffer's rows hold at
every corner of ref_buffer's configuration (CI run).

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DOC-1
     - slew's source was unnamed, observe VBG held VOUT for any stay, and kick_error hid its
       ten kicks from rest.
     - minor
     - README and datasheet state each bound.
     - No testbench runs the tester's step, a longer stay or a longer train.
