# misabref

misabref is a buffered 1.2 V bandgap reference, built as a hard macro on IHP SG13G2 for 10-bit
SAR ADCs. It runs from AVDD of 3.0 to 3.6 V over -40 to 125 C and drives a reference net with
25 pF of decoupling, which a 2 pF DAC capacitor discharges once in every 1 us conversion. The
buffer must bring VOUT back within 1 mV in 500 ns. A test mux lets the production tester observe
vbg, vptat or VOUT on ATEST, or force the buffer's input from ATEST.

The bipolar core runs near 1.043 V, the level at which the trimmed output is flattest over
temperature, and the reference buffer has a fixed gain of 1 + 4/26 = 1.154 from an rppd
divider, so VOUT is 1.200 V. The one-point trim acts on the PTAT weight of the core alone
(R2/R1 = 6.82 at code 16).

```
TRIM[4:0] --> bg_trim <--+  (in series with R2)
                         |
bg_startup --> vg --> bg_core -- vbg -- Rf/Cf -- vbgf --+
                 ^     |  |                            v
      bg_erramp -+ va,vb  +-- vptat, vbg -------> test_mux -- bufin --> ref_buffer (gain 1.154) --+-- VOUT
                                                   |   ^ ATEST                  fb ^              |
SEL_VBG SEL_PTAT SEL_VOUT FORCE (DVDD) ------------+   +---------- vout <----------+--------------+
      ^
misabref_tac <-- TCK TDI TLD RST_N, --> TDO
```

| Block | File | Function |
|---|---|---|
| bg_core | ip/bg_core.spice | Cascoded PMOS mirrors on vg into Q1 (4 instances), R1 + Q2 (32 instances) and R2 + trim + Q3 (4 instances), 4 uA each; vptat branch; PTAT bias currents for bg_erramp (2 uA) and ref_buffer (4 uA); 2 us output filter (200 kOhm rhigh, 2 pF, and test_mux's 8 pF hold behind the closed path) |
| bg_erramp | ip/bg_erramp.spice | Folded PMOS-input first stage whose sinks are degenerated in rppd against offset, PMOS common-source second stage, so vg follows AVDD above the loop's dominant pole |
| bg_startup | ip/bg_startup.spice | Pulls vg down while the core carries no current; a weak always-on branch keeps it armed |
| bg_trim | ip/bg_trim.spice | 5-bit rppd ladder with NMOS bypass switches; a high bit removes its segment, so VOUT falls as the code rises |
| ref_buffer | ip/ref_buffer.spice | Super class-AB OTA: cross-coupled cascoded flipped-voltage followers, each with a source-follower level shift (bridged by 1.5 pF) from its high node to its sink's gate that makes room for the input cascode, adaptive load and tail mirrored 8 and 4 times into a cascoded output whose cascode gates follow through 2 pF and 4 MOhm; divider from the fb port in 30 equal units, compensated by 4 pF and 0.29 pF; PMOS force pair on only in force mode |
| test_mux | ip/test_mux.spice | DVDD-to-AVDD select shifters that hold every switch open without DVDD, fixed observe priority, break-before-make force path fed forward, T-switches; bufin holds on 8 pF while VBG is observed, behind a switch that opens in force mode |
| misabref_tac | logic/misabref_tac.sv | Serial test-access controller on DVDD: an 8-bit shift register, four select flops loaded at the load edge from a decode of the frame (key 1010, bit 3 low) and four flops holding the loaded key; a pin needs its flop, the key and the other selects clear; RST_N clears every flop and holds every output low |
| misabref | ip/misabref.spice | Top level with estimated loads on the wiring between blocks |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply and ground |
| DVDD | supply | 1.08 to 1.32 V | supply of the test-access controller and of the mux level shifters' inputs |
| VOUT | output | 1.200 V | reference; 25 pF of decoupling is placed at the ADC |
| ATEST | analog in/out | 0 to AVDD | observe or force pin; leave it behind a meter of 1 GOhm or more |
| TRIM[4:0] | input | AVDD CMOS | static trim code from the chip's fuses. The bypass switches' sources sit near 0.7 V, so a DVDD-level high does not turn them on. A high bit removes a segment, so VOUT falls as the code rises |
| TCK, TDI, TLD | input | DVDD CMOS | serial clock (10 MHz at most), data and load strobe of the test-access register |
| RST_N | input | DVDD CMOS | asynchronous reset to normal mode; hold it low while DVDD ramps |
| TDO | output | DVDD CMOS | last bit of the shift register, low while RST_N is low |

The tester shifts an 8-bit frame in on TDI at rising TCK, MSB first, and a rising TCK with TLD
high loads the four select flops from a decode of the frame, and four key flops from its key
field, instead of shifting. Only the frames 0xA1 to 0xA4 set a select. Each select pin is its
own flop gated by the stored key and by the other selects being clear, so it changes only at a
load edge, once at most, whatever bits differ between two frames, and flops that wake up at
random set a pin in 4 of their 256 states. RST_N clears every flop and holds TDO and the
selects low while it is low, so it must be low while DVDD ramps.

| Bits | Field | Values |
|---|---|---|
| 7:4 | key | 1010 |
| 3 | range | reserved for the 2.048 V range, must be 0 |
| 2:0 | mode | 0 normal, 1 observe VBG, 2 observe PTAT, 3 observe VOUT, 4 force bufin from ATEST, 5 to 7 normal |

Observe modes connect vbg, vptat or VOUT to ATEST, and force mode drives bufin from ATEST (0.8 to
1.6 V). Observe VBG also opens the path from the filter to the buffer, and bufin holds its level
on 8 pF, so VOUT stays within 1 mV while the tester loads vbg for the production test's 100 us
wait. The hold leaks, so a longer stay in observe VBG at 125 C, which no testbench runs, moves
VOUT out of that window.

## Layout

ref_buffer is drawn by layout/ref_buffer.py, a klayout.db script on the kit's PCells that reads
its sizes from ip/ref_buffer.spice. The four input-path devices sit in one common-centroid
array of two-finger units with dummies, and the followers' cascodes and level shifts are placed
mirrored about it, so that both halves see the same neighbours. XMPX and XMPY sit inside XMPO's
diffusion and XM2A and XM2B inside XMNO's, at one finger width. The divider's 30 equal units are
interleaved with dummies beside the output branch, with the capacitors to their right. The
nets that the benches probe by name carry labels on their tracks.

The AVSS and AVDD pins sit on the row rails, which carry the rows' currents, and the divider
returns to the AVSS pin on a track of its own. `make layout-check` fails when a netlist device
is not drawn exactly once at its size, when a rail is rated under the force-mode current (1 mA
against the kit's maximum current densities), or when a riser leaves a rail away from its pin.
`make layout` writes build/layout/ref_buffer.gds (537.3 x 101.9 um), which is never committed,
and `make layout-plot` regenerates doc/ref_buffer_layout.png from it.

![ref_buffer layout](doc/ref_buffer_layout.png)

The kit's KLayout rule deck, which signoff's drc check runs, holds the latch-up rule LU.b and
the wide-metal spacing rules. The script keeps substrate ties along every row and spaces wide
metal by construction, and the project has no second check of either. Every macro bench
simulates the extracted ref_buffer. Estimated loads remain on the wiring between blocks until
the top level is drawn.

## Results

The figures below come from a CI run of `make test` (`signoff run` on both configurations) on
the committed netlists. Every block is simulated from its schematic netlist in ip/ except
ref_buffer, which is simulated from its extracted layout, and the controller is its RTL in
Icarus or its reset view (see Open items). Slow is ss with wcs passives at -40 C and 3.0 V, fast
is ff with bcs passives at 125 C and 3.6 V. Rows marked "own" are the project's rows from the
design reviews.

| Row | Limit | Typical | Slow | Fast | Bench |
|---|---|---|---|---|---|
| kick_error (mV, 500 ns after each 2 pF kick, worst of ten kicks after rest, the error still grows over a longer train, which no testbench runs) | 1 max | 0.074 | 0.118 | 0.144 | kick |
| kick error 80 ns after each kick (mV, printed, no row) | | 26.9 | 36.7 | 19.0 | kick |
| vout_typical, vout_corners (V) | 1.188 to 1.212 at typical, 1.164 to 1.236 | 1.1970 | 1.2005 | 1.1898 | kick |
| supply_current (uA, typical only) | 80 max | 70.8 | 51.0 | 102.3 | kick |
| kick_drift (mV over 9.5 us before the kicks, own) | 0.1 max | 0.026 | 0.056 | 0.005 | kick |
| slew_rate (V/us, 10 to 90 percent, slow only, ATEST stepped in 5 ns through 1 kOhm with no capacitance at the pin beyond the macro's own. A step through the production tester's 1 kOhm and 100 pF, which no testbench runs, is slowed by the tester and fails the row, so this is not a production measurement) | 10 min | | 13.9 | | slew |
| slew_force_level (mV, VOUT against the divider's gain times ATEST before the step, slow only, own) | 10 max | | 0.46 | | slew |
| buffer_pm (deg, 25 and 27 pF) | 60 min | 65.6 | 67.9 | 62.4 | buffer_loop |
| buffer_saturation (mV, least VDS - VDSAT over the input stage, own) | 0 min | 116.3 | 92.9 | 133.0 | buffer_loop |
| follower_peaking (dB, each follower's own loop, at rest and at both 77 mV input steps, own) | 2.3 max | 0.35 | 0.25 | 0.42 | follower_loop |
| follower_step_level (mV, tap against bufin less the intended step, own) | 5 max | 0.0003 | 0.0003 | 0.0029 | follower_loop |
| follower_response_level (kOhm, da's response to the current into ha at 1 kHz, own) | 20 to 200 | 51.5 to 63.8 | 57.0 to 74.1 | 49.7 to 59.4 | follower_loop |
| buffer_pm_force (deg, inputs 0.8, 1.2, 1.6 V, own) | 60 min | 74.4 | 75.8 | 70.7 | buffer_force |
| buffer_gain (dB, stretch) | 75 min | 48.5 | 48.2 | 48.5 | buffer_loop |
| bg_loop_pm (deg) | 45 min | 67.0 | 73.9 | 62.0 | bg_loop |
| startup (us, 10 us ramp) | 200 max | 20.8 | 28.4 | 14.4 | startup |
| startup_slow_ramp (us, 1 ms ramp) | 1200 max | 529 | 631 | 511 | startup |
| startup_vout (V, both ramps and supply orders, own) | 1.164 to 1.236 | 1.1970 | 1.2004 | 1.1898 | startup |
| tc (ppm/C after trim, worst of 3.0, 3.3, 3.6 V) | 60 max | 14.2 | 10.7 | 13.2 | tc_trim |
| psrr (dB at 10 kHz) | 45 min | 87.1 | 68.9 | 57.2 | psrr |
| noise (uVrms, 10 Hz to 1 MHz, typical only) | 300 max | 177.5 | | | noise |
| buffer_window (mV from V0, own) | 100 min | 156.6 | 134.9 | 174.9 | cm_range |
| force_tracking (mV, own) | 10 max | 4.6 | 4.4 | 7.7 | cm_range |
| cm_range_force_level (mV, VOUT against the divider's gain times ATEST at 0.8 V, own) | 10 max | 0.83 | 0.25 | 4.59 | cm_range |
| mux_observe_recovery (us, observe VBG entered from 0 V behind 100 pF, own) | 100 max | 0 | 0 | 0 | mux |
| mux_observe_vbg_level (V, ATEST in observe VBG, own) | 1.0 to 1.1 | 1.0413 | 1.0443 | 1.0347 | mux |
| mux_observe_exit (us, observe VBG to normal, own) | 100 max | 0 | 0 | 0 | mux |
| mux_vbg_release (mV, vbg with ATEST driven after observe VBG, own) | 1 max | 0.003 | 0.0005 | 0.0005 | mux |
| mux_observe_vout (mV, ATEST against VOUT in observe VOUT, own) | 1 max | 0.012 | 0.011 | 0.012 | mux |
| mux_normal_level (mV, VOUT in normal mode with ATEST driven, own) | 1 max | 0.009 | 0.007 | 0.001 | mux |
| mux_force_level (mV, VOUT against the divider's gain times ATEST, 0.8 to 1.6 V, own) | 10 max | 2.55 | 3.32 | 4.78 | mux |
| mux_force_exit (us, force left with ATEST driven at 0.8 V, own) | 100 max | 8.7 | 13.3 | 5.2 | mux |

The mismatch rows use 30 samples with fixed seeds at the typical corner, judged at mean plus
and minus three sigma.

| Row | Limit | Mean | Sigma | Mean +- 3 sigma | Bench |
|---|---|---|---|---|---|
| tc_mismatch (ppm/C) | 60 max | 17.8 | 8.79 | 44.2 | tc_trim |
| vout_untrimmed (V, code 16) | 1.152 to 1.248 | 1.192 | 0.0115 | 1.158 to 1.227 | dc |

The drawn buffer has its own configuration, signoff/ref_buffer.toml. Its DRC and LVS are clean,
and the extracted netlist gives buffer_pm_drawn of 65.6, 67.9 and 62.4 degrees,
buffer_saturation_drawn of 116.3, 92.9 and 133.0 mV (buffer_loop) and follower_peaking_drawn of
0.35, 0.25 and 0.42 dB (follower_loop) at typical, slow and fast. Its layout check passes, and its three
planted faults (one for lvs, two for the layout check) are caught.

The model runs at typical on parameters from its own block runs, whose buffer runs take the
bias current and input level that bg_core delivers in the model's core run. The controller's rows have no analog corner. Each
logic figure is the worse of the testbench's two runs, on the RTL and on a gate netlist with
random flop delays.

| Row | Limit | Figure | Source | Bench |
|---|---|---|---|---|
| model_settling (%, settling to 1 mV, model against transistors) | 20 max | 8.4 (model 279.8 ns, transistors 258.2 ns) | model; schematic with ref_buffer extracted | model |
| model_inl (LSB, stretch) | 0.25 max | 3.2 | model | model |
| model_bias_level (uA, bg_core's bias current into the buffer in the model's core run, own) | 3.4 to 4.6 | 4.12 | schematic | model |
| logic_bench (failed checks, select pulses included) | 0 max | 0 | RTL and gate netlist in Icarus | logic |
| logic_reset (outputs not low while RST_N is low) | 0 max | 0 | RTL and gate netlist in Icarus | logic |
| flow_routing (violations after detailed routing) | 0 max | 0 | routed layout | flow |
| flow_setup (ns, slow library, 5 percent derate) | 0 min | 18.88 | routed layout | flow |
| flow_hold_slow (ns, slow library, 5 percent derate, own) | 0 min | 0.398 | routed layout | flow |
| flow_setup_fast (ns, fast library, 5 percent derate, own) | 0 min | 19.41 | routed layout | flow |
| flow_hold (ns, fast library, 5 percent derate) | 0 min | 0.138 | routed layout | flow |

At t + 80 ns after each kick, where the SAR decides its MSB, the same model run gives -26.4 mV
against the transistors' -26.9 mV (error_80ns_diff_pct 1.7, printed with no row).

Six planted faults are caught, as they must be. A Miller capacitor typed ten times too small
makes bg_loop_pm fail. bg_core's bias mirror for the buffer typed with the length of its
cascode makes model_bias_level fail, because the model's core run then delivers 17.3 uA into
the buffer's bias diode. A shift register that takes frames LSB first makes logic_bench fail.
The input array one unit short makes ref_buffer's LVS fail and `make layout-check` report the
missing finger, and a riser from the AVSS rail at the row's far end makes `make layout-check`
fail. The datasheet (doc/datasheet.rst) gives every row with its run, and the production test
procedure.

## Use

`make` draws the buffer, compiles the controller for ngspice and runs the kick bench on the
whole macro at the typical corner, and prints its figures. These two commands need no other
set-up than the tools listed below.
`make test` runs the pytest cases, draws the layout and runs its check, compiles the controller for ngspice and
runs `signoff run` on every configuration in signoff/. .ci/run installs what the tests need,
prints signoff/pending and calls `make test`. Other targets:

| Target | What it does |
|---|---|
| `make logic-bench` | the controller's self-checking Icarus testbench and reset test, on the RTL and on a gate netlist; fails when a check fails |
| `make flow` | the controller through the stock OpenROAD flow in build/flow, with its routing figure and its setup and hold slack at both library corners; fails when a figure misses its limit |
| `make logic-figures`, `make flow-figures` | the same runs for signoff, which reads no figure from a command that exits non-zero; they fail only when a run gives no figures |
| `make frames` | regenerates the tester frames (benches/*_frames.inc) from tools/tac_frames.py |
| `make datasheet` | regenerates the datasheet's tables and plots from build/signoff |
| `make crossings` | the block benches at the corner crossings outside signoff (about an hour) |
| `make core-sweep` | the core's temperature sweep of the design notes |

The project needs `signoff`, the sign-off tool installed on this machine, together with ngspice
(with its Icarus co-simulation library), Icarus Verilog, Yosys, OpenROAD with the
OpenROAD-flow-scripts under FLOW_HOME, KLayout's Python module, the IHP SG13G2 kit under
PDK_ROOT, and Python with numpy, scipy, matplotlib and pytest. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failures, and every one of them
is listed in signoff/pending with its reason.

## Open items

signoff/pending lists every open row with its best figure, and each part not built yet.

* The normal-mode input window misses its own 100 mV margin at two block crossings outside
  signoff, both at ss MOS with bcs passives: 98.2 mV at 27 C and 89.6 mV at 125 C and 3.0 V.
  The window's lower edge is VGS1 + VDSAT2, which the followers' level shifts do not move.
* The specification's own script for LU.b and the wide-metal spacing is not built; signoff's drc
  check judges both rules with the kit's deck.
* buffer_gain (75 dB) is a stretch row; the buffer's open-loop gain is 48 to 49 dB.
* model_inl (0.25 LSB) is a stretch row. It assumes a 10-bit SAR with conventional switching
  of a binary 2 pF array, 200 ns of acquisition and ten 80 ns bit cycles. The model predicts
  3.2 LSB, because the reference is still several mV low when the first bits are decided. In
  the model, a single-pole recovery would reach 0.25 LSB with a time constant of about 23 ns
  on the net. Raising the buffer's GBW and second pole together gives no single threshold.
  The INL is within 0.25 LSB from about 1.7 to 1.95 times today's, where the MSB decision
  falls near the recovery's zero crossing, is 0.27 to 0.42 LSB from 2 to 3 times and is
  within 0.25 LSB again from about 3.2 times (model, on the block parameters of the model run
  above).
* Benches that run more than one analysis in one deck (tc_trim, startup, psrr, noise) hold the
  controller in its reset view, because ngspice starts Icarus only once in a process. slew,
  mux and cm_range load their frames through the controller's RTL, and kick and dc hold that
  RTL in reset.
* Not built yet: the 2.048 V range.

doc/design_review.rst holds the review's findings and doc/design_notes.rst the design choices
and every failure met so far, with its cause and fix.
