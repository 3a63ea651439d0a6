Design notes
============

These notes record the choices that the schematics alone do not explain, and every design
failure met so far, with its cause and its fix. Figures come from ngspice on the kit's models.
The macro benches simulate the schematic netlists of ip/ for every block except ref_buffer,
which is simulated from its extracted layout (``make layout``, then signoff's extraction), and
each figure names the bench and corner of the ``signoff sim`` or ``signoff run`` that made it.
A figure marked "experiment" comes from ngspice run directly on a copy of such a signoff deck
with the one change named beside it (a device resized, a model section swapped, a seed set).
The block crossings of ``make crossings`` use the schematic of every block. Figures of a
failure describe the netlist before its fix.

Core voltage and trim ratio (DR-1, R-9)
---------------------------------------

Before sizing, we swept the core topology over temperature at three R2/R1 ratios with an ideal
loop amplifier, typical models (``make core-sweep``, deck benches/core_sweep.sp).

.. list-table::
   :header-rows: 1

   * - R2/R1
     - vbg at 27 C (V)
     - vbg from -40 to 125 C (V)
     - Box TC (ppm/C)
   * - 5.8
     - 1.0214
     - 1.0114 to 1.0257
     - 84.9
   * - 6.3
     - 1.0488
     - 1.0468 to 1.0491
     - 13.1
   * - 6.8
     - 1.0763
     - 1.0679 to 1.0852
     - 97.5

The first cut set the core at V0 with R2/R1 = 6.3 at code 16 and the buffer's gain at
1.200/1.0503. After the one-point trim its output rose steadily with temperature (38.7 ppm/C
at typical, 41.5 at slow), where the core alone gave 13.1 ppm/C. The buffer's 48.8 dB loop
leaves the tap 4.2 mV below bufin, so the trim raised vbg about 5 mV above the core's zero-TC
level to reach 1.200 V, and that offset alone tilts the output by about 16 ppm/C.

We therefore set both ratios for the whole macro. A tc_trim run at typical with the code held
fixed (experiment, schematic buffer) gave 11.7 ppm/C at code 19 and a flattest curve near code
18.5, at 1.1924 V. R2 was made 2.45 trim units shorter (R2/R1 = 6.15 at code 16), which moves
that flat curve to mid code, and the divider is 4 units over 26 (gain 1.1538), which lifts it
to 1.200 V. The trimmed output became a shallow arch with its top near 65 C, 15.8 ppm/C at
typical (tc_trim, typical, 3.3 V, signoff sim). With the bipolars split into more instances (see
Untrimmed spread below) R2/R1 is 6.82 at code 16, and the figure is 14.1 ppm/C (tc_trim,
typical, 3.3 V, CI run).

Trim polarity
-------------

bg_trim has no supply port, so it cannot invert its pins. Each segment's NMOS bypass switch is
gated by its pin directly, so a high bit removes its segment and VOUT falls as the code rises.
Code 16 leaves 15 of 31 units in the path, which keeps the trim range symmetric. This is the
opposite sense to the plan's table (segment in the path when its bit is high), so the
controller and the datasheet must use the polarity of this netlist. The bypass switches'
sources sit near 0.7 V, so the pins need AVDD-level drive.

Divider compensation
--------------------

The divider's 4 pF across R_up (XCUP) keeps the feedback flat at the loop's crossover, where
the input gates at tap would otherwise add a pole. On its own it made the divider's ratio rise
from 26/30 at DC to nearly 1 at high frequency. A large step then arrived in two parts: a fast
one to VOUT = bufin, and the last 13 percent with the divider's own time constant of about
270 ns. The force-mode step at slow reached only 7.7 V/us from 10 to 90 percent (slew, slow,
extracted buffer). XCLO from tap to avss makes the capacitive ratio equal to the resistive one,
together with the input gates and the tap's wire.

XCLO was first sized at 0.45 pF against an estimate of 0.17 pF for the gates. The drawn tap runs
about 400 um from the input array to the capacitors and extracts at 109 fF of wire, so the
divider's ratio above its doublet was 0.969 of its DC value. That left a doublet of about 330 ns
in the kick's tail (block_divider_fast_ratio 0.970 and block_divider_tau_ns 329, model, typical,
extracted buffer). XCLO is now sized on the extracted netlist. An AC run of ref_buffer in its
loop into 27 pF (experiment, typical) read v(tap)/v(fb) at 1 and 3 MHz against 100 Hz:

.. list-table::
   :header-rows: 1

   * - XCLO
     - 1 MHz
     - 3 MHz
   * - 17.3 um square (0.45 pF)
     - 0.974
     - 0.969
   * - 15 um square
     - 0.993
     - 0.992
   * - 14 um square (0.29 pF)
     - 1.000
     - 1.001
   * - 13 um square
     - 1.007
     - 1.009

At 14 um the ratio stays within 0.1 percent of its DC value up to 3 MHz, and the model's fit
reads block_divider_fast_ratio 1.003 (model, typical, extracted buffer). The kick settles
without the tail. kick_error at typical fell from 0.226 to 0.074 mV and kick_early from 28.3 to
26.9 mV, buffer_pm moved from 66.4 to 65.6 degrees, and the force-mode step at slow reads
13.9 V/us (kick, buffer_loop and slew, signoff sim, extracted buffer).

Input stage headroom
--------------------

Each flipped-voltage follower stacks its sink XM2A, the input device XM1A and the input cascode
XMC1A, which together make the specification's cascoded follower. The stack from sa up needs
VDS - VDSAT on both XM1A and XMC1A, and the plan (doc/plan.rst, Reference buffer input stage)
gives the budget at the three corners and the crossings from buffer_loop's operating points.
With XMC1A's drain on the sink's gate da, as in the first netlists, the stack needs
sa + VDSAT1 + VDSATc + 100 mV below da = VGS2, and at ff and 125 C it is 103 to 125 mV short.

The first netlists had that stack. Their cascode gate was a diode plus a PTAT drop of 0.6 to
0.8 V in rppd, which lifts ca with temperature while da falls, and at ff, 125 C and 3.6 V XMC1A
and XM1A sat 16 and 17 mV into triode (operating point of ref_buffer alone with 4 uA of ideal
bias, experiment). A sweep of an ideal cascode gate at each corner and crossing (experiment)
found no gate voltage that keeps all three devices 50 mV into saturation there. The netlist
then dropped the input cascodes for a while, and the cross-coupled devices kept theirs, biased
from a replica stack (XMDC1, a copy of XMC3A at its 2 uA, on XMDC2, a copy of XM2A at half its
current), so XM3A's drain sat at da like XM1A's.

The cascodes are back, and the room for them comes from a level shift. Ib and the cascode's
drain meet at a new high node ha, and a source follower XMLA with a 2 uA PTAT sink XMLSA drives
da from it, so ha sits VGSL (0.76 to 0.95 V) above da. XMC1A/B and XMC3A/B share the replica
stack's gate vcni, so XM1A's drain ca and XM3A's drain c3a both sit at VGS2, where XM1A's drain
was. XMNO and the NMOS cascode's Cbat stay on da, so the mirror ratio of 4 holds, and in force
mode XMHUA/B pull ha and hb to avss beside the pull-downs on da and db. The level shift adds
4 uA of supply at typical. Its noise and VGS mismatch move ha, which the follower's loop
absorbs, and not da. buffer_loop prints the least VDS - VDSAT over XM1A/B, XMC1A/B, XM2A/B,
XM3A/B, XMC3A/B, XMLA/B, XMLSA/B and XMIA/B (rows buffer_saturation and
buffer_saturation_drawn). An extracted netlist renumbers its devices, so the bench reads that
margin from probe devices of the same sizes held at the buffer's node voltages, and the layout
labels the probed nets on their tracks so that the extraction keeps their names.

.. list-table:: Least VDS - VDSAT over the input stage, ref_buffer alone with ideal bias (experiment)
   :header-rows: 1

   * - Corner
     - First netlist (mV)
     - Without input cascodes, sinks 8 um (mV)
   * - typical, 27 C, 3.3 V
     - 82 (XMC1A)
     - 119 (XM2B)
   * - ff, 125 C, 3.6 V
     - -130 (XMC1A, 5.3 uA bias)
     - 122 (XM1A)
   * - ss, -40 C, 3.0 V
     - 65 (XM2B)
     - 85 (XM2B)
   * - ss, 125 C, 3.0 V
     - -92 (XMC1A)
     - 76 (XM2B)
   * - ff, 125 C, 3.0 V
     - -173 (XMC1A)
     - 121 (XM1A)
   * - ss, bcs passives, 27 C
     - 57 (XM2B)
     - 79 (XM2B)

The follower's own loop
~~~~~~~~~~~~~~~~~~~~~~~

With the level shift each follower's loop has two nodes of note, ha with tens of fF and da with
XMNO's and XM2A's gates and Cbat, about 0.75 pF with the drawn wiring. Left alone, the loop
crosses over near 50 MHz, past the level shift's pole near 7 MHz, and peaks by 8.2 dB
(experiment, schematic). XCLSA (1.5 pF) ties ha to da above that pole. The level shift's pole
becomes a doublet at 2.4 to 3.0 MHz and 3.6 to 4.5 MHz, at the buffer's crossover, which keeps
more of the NMOS half's gain there than the stage without cascodes did and costs the buffer
about 5 degrees of margin. 1 pF kept 2 degrees more but left lobes in the kick's recovery that
the model does not carry, and 3.6 pF, which cancels the doublet, slowed the kick (see Design
failures). The bench follower_loop holds the output so that the tap sits at bufin and 77 mV
either side, drives an AC current into ha and hb and prints the peaking of da's and db's
response over the 1 kHz value (rows follower_peaking and follower_peaking_drawn, 2.3 dB), with
the tap's distance from its step beside it (follower_step_level, 5 mV). The peaking is taken
over the response's own 1 kHz value, which a follower with its loop open would also pass, so the
1 kHz response itself is judged too (follower_response_level, 20 to 200 kOhm, about 1/gm of the
sink's share, 49 to 73 kOhm at the three corners). A copy of the netlist without XMLA gave
0.05 kOhm and 56 dB (experiment, schematic, typical).

.. list-table:: Input stage, CI run (extracted ref_buffer)
   :header-rows: 1

   * - Corner
     - Least VDS - VDSAT (mV)
     - Follower peaking (dB)
     - Buffer phase margin (deg)
   * - typical
     - 117.7 (XM2B)
     - 0.36
     - 66.4
   * - slow
     - 94.1 (XM2B)
     - 0.25
     - 68.5
   * - fast
     - 134.8 (XM2B)
     - 0.43
     - 63.3

At fast the margins are 158 mV on XM1A, 609 mV on XMC1A, 378 mV on XMLSA and 1.6 V on XMIA, and
XM2B, whose drain is sa, stays the least.

Before and after
~~~~~~~~~~~~~~~~

Before is the landed CI run of the stage without input cascodes, and the 80 ns figure a
``signoff sim`` of kick on that netlist. After is the clean-clone CI run on the cascoded
stage. Both simulate the extracted ref_buffer and the schematics of the other
blocks, and the mismatch rows are judged at mean plus and minus three sigma of 30 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (typical / slow / fast)
     - After (typical / slow / fast)
   * - kick_error (mV)
     - 0.239 / 0.266 / 0.228
     - 0.226 / 0.116 / 0.271
   * - kick error 80 ns after a kick, worst of ten (mV)
     - 24.3 / 31.7 / 18.4
     - 28.3 / 37.8 / 20.6
   * - buffer_pm (deg)
     - 71.9 / 73.7 / 69.5
     - 66.4 / 68.5 / 63.3
   * - buffer_saturation (mV)
     - 117.5 / 93.9 / 134.6
     - 117.7 / 94.1 / 134.8
   * - slew_rate, slow (V/us)
     - 14.7
     - 14.2
   * - psrr (dB)
     - 81.5 / 79.0 / 58.1
     - 87.6 / 77.8 / 59.0
   * - noise, typical (uVrms)
     - 174.9
     - 176.5
   * - supply_current, typical (uA)
     - 66.8
     - 70.8
   * - tc_mismatch, mean + 3 sigma (ppm/C)
     - 46.8
     - 49.5
   * - vout_untrimmed, mean -+ 3 sigma (V)
     - 1.155 to 1.227
     - 1.157 to 1.225
   * - model_settling, typical (%)
     - 6.4
     - 10.0

The 80 ns error grew by 2 to 6 mV, because the level shift's doublet slows the first 100 ns of
the NMOS half. It is the instant at which a SAR decides its first bits, so model_inl, a stretch
row, moved from 3.375 to 3.5 LSB.

Drawn buffer
------------

layout/ref_buffer.py draws ref_buffer from the kit's PCells, and ``make layout-check`` runs the
same script's own check against the netlist. It fails when a netlist device is not drawn exactly
once at its size (fingers that add up to W, resistor segments that add up to R), when a supply
rail is rated under the block's largest current, or when a riser leaves a supply rail away from
its pin. Two planted faults of ref_buffer's configuration test it: a dropped input unit and a
riser from the avss rail at the row's far end.

Supply returns
   The largest current the block returns is the force-mode current, about 0.53 mA steady and
   0.75 mA while the output slews down at slow (the review's reading, DB-1 in
   doc/design_review.rst). The check takes 1 mA and the kit's maximum DC
   current densities (SG13G2 Process Specification, Maximum Current Densities): 1 mA/um in
   Metal1, 2 mA/um in Metal2, 0.36 mA in a Metal1 line of 0.16 to 0.36 um and 0.4 mA a via. In
   the first layout the whole NMOS row reached the avss track through one 0.2 um Metal2 riser
   with one Via2, rated 0.4 mA, in the middle of the block, and the divider's lowest unit joined
   the same track between that riser and the pin. Both supply pins now sit on the row rails
   (3 um of Metal1 and Metal2, rated 9 mA), at their left ends. The avss track in the channel is
   the divider's own return. It carries R_low's end, XCLO's bottom plate and the resistor
   dummies, and it drops onto the rail at the pin. The avdd track carries only the level shifts'
   drains. ``make layout-check`` prints the rails' drop from their far end to the pin with all
   1 mA at that end, 4.75 mV for avss over 291 um and 2.72 mV for avdd over 167 um (the kit's
   typical sheet resistances). The force-mode sink XMFO reaches the rail through 6 stubs and
   XMPO through 10, so no stub carries more than 0.17 mA.

Matching
   Each input unit (XM1A with XM3B on sa, XM1B with XM3A on sb) is a two-finger PCell of its own,
   so every device has one finger with its drain at a diffusion edge and its source on the
   shared stripe. Before, the two middle units merged into one four-finger PCell, and the
   distance from gate to diffusion edge differed from device to device (0.34 to 7.48 um).
   XMPX and XMPY now sit in the middle of XMPO's diffusion and XM2A and XM2B in the middle of
   XMNO's, all at the 4 um unit width (XMPO 16 fingers, XMNO 8, the others 2), with dummies on
   the shared diffusion at both ends.

Quiet tracks
   vcp0 and vcn0 hang on 4 MOhm, so their tracks now lie at the top of the channel beside the
   divider's return, away from out and fb. Extracted coupling from fb fell from 26 to 0.05 fF
   (vcp0) and 27 to 0.13 fF (vcn0), and from out to vcp0 from 9.6 to 1.3 fF.

R_large segments
   R_large (1352 um of rhigh) is drawn as 34 segments, and every segment brings its own two heads
   of 160 Ohm. The 33 extra pairs would add 10.6 kOhm (0.26 percent), so the segments are
   shortened to 39.66 um and the drawn resistor equals the netlist's value within 0.02 percent.

The block is 537.3 x 101.9 um (``make layout``).

In the CI run of these changes, psrr at slow fell from 77.8 to 68.9 dB, and vbg's own
rejection at slow from 63.3 to 61.2 dB (psrr, slow, the same run on the netlists before and
after, ``signoff sim``). VOUT's ripple at 10 kHz lies below vbg's, so it is the difference of
two paths and moves with small changes in either. The cause within the changes was not traced.
At fast, the worst corner, psrr moved from 59.0 to 57.2 dB against its 45 dB limit.

Simulator practice
------------------

* Self-heating of npn13G2 is off (``selft=0``). At 4 uA and 0.7 V a device dissipates 3 uW,
  which in 11 kK/W is 0.03 K, and the thermal node stalls the start-up runs near zero current.
* Newton does not find the operating point of the whole bandgap from zero, and gmin and source
  stepping settle it in no true state. Every bench that needs an operating point (bg_loop,
  buffer_loop, buffer_force, psrr, noise) takes it from a 100 us transient from zero at full
  supply (``optran 0 0 0 10n 100u 0``), with the supplies fed through 10 Ohm into 1 uF so that
  the circuit sees a 10 us ramp. ``reset`` drops the optran setting, so benches that reset
  issue it again. Note that ngspice repeats the transient before every analysis (op, each
  ac and each noise run). The benches therefore run no separate op. They read their levels
  after the first ac or noise run, from the operating-point values of kit devices (a kit
  resistor across an ideal copy of the node as a voltmeter, and the probe devices of
  buffer_loop), which hold that run's operating point, so buffer_force runs the transient six
  times and buffer_loop four. bg_loop (67.049 degrees) and psrr (76.051 dB) at typical read
  the same with and without the separate op (``signoff sim``). The transient was 200 us long until the whole CI run had to fit in 30 minutes. At slow,
  buffer_force gives 75.9 degrees and a force level of 3.5 mV after 100 us, against 76.0
  degrees after 200 us, and psrr at fast gives 60.45 dB after either length (signoff sim,
  and an experiment at 200 us on the same deck). 60 us was tried as well and is not kept.
  The force level at slow rose to 8.0 mV, the levels of buffer_loop moved by up to 38 uV and
  bg_loop_pm at typical by 0.08 degrees (signoff run), so the end state was not settled.
* The optran steps are held to 10 ns. With 100 ns steps the transient stopped on a timestep
  error in Q1 at typical models, -40 C and 3.6 V with the extracted buffer, while 50 ns, 20 ns
  and a plain ``tran 100n 200u uic`` all passed. In ngspice's source (optran.c) the
  transient operating point cuts a failing step by eight until it falls below the circuit's
  minimum step. We did not find why 100 ns fails where 50 ns passes. 20 ns steps were tried to
  save CPU time and are not kept, because the operating point moved with them: at typical
  bg_loop_pm went from 67.05 to 68.43 degrees, and psrr from 76.05 to 65.52 dB with the
  rejection at vbg from 71.4 to 83.2 dB, while the printed levels agreed to 0.1 mV
  (``signoff sim``). The state at the end of the 100 us transient is therefore not one exact
  DC solution, and the small-signal figures carry that spread.
* The first point of a DC sweep stops the same way in its transient operating point even with
  10 ns steps. cm_range, dc and tc_trim therefore use transients from zero (``uic``) with 20 ns
  steps: cm_range sweeps the window input as a 10 mV/us ramp, and tc_trim starts the macro
  once for every temperature and takes the mean of the last 2 us. Its print of the drift over
  the 10 us before shows how far each point has settled: below 10 uV at typical and up to
  144 uV at slow, where the -40 C point settles last (tc_trim, CI run).
* tc_trim's trim search runs in one transient. It stops at 50 us (``stop when``), reads the
  level, sets the next trial code with ``alter`` and resumes for 25 us. After a code step VOUT
  settles to 10 uV in about 20 us at typical (experiment), and the search picks the same code
  (15) and level (1.201025 V against 1.201023 V) as seven separate start-ups did (tc_trim,
  typical, signoff sim). A control vector must not share its name with a node. In the paused
  transient ``code`` took the node's vector, so the search's own code is ``sar_code``.
* With 100 ns steps one start-up in twelve stopped on a timestep error named at Q1 while the
  extracted buffer slewed VOUT up (tc_trim, typical, -25 C), and so did one dc sample in
  thirty. Q1 sat at its normal level, and in experiments the run passed with 50 or 20 ns
  steps, with gmin at 1e-15, or with the extraction's capacitors removed. The error comes from
  the step control around that fast edge, not from Q1, so the start-up transients hold their
  steps to 20 ns. To shorten CI, tc_trim was run once with 50 ns steps. Slow gave the same
  figures (10.888 ppm/C), but 2 of the 30 typical samples stopped on a timestep error in Q1 at
  2.4 us, early in the AVDD ramp (tc_trim, typical, signoff sim). The bench keeps 20 ns.
* Every run but the noise analyses uses KLU (``klu`` in ``[spice] options``). The kick bench
  at slow took 396 s of CPU time with ngspice's default solver, 315 s of it in matrix
  factoring, and 51 s with KLU, with every printed figure the same to the last digit (an
  experiment on the CI run's deck). KLU breaks ``.noise``, so the noise decks, and the model's,
  set ``.option sparse`` after the header.
* signoff voids a ``.dc temp`` sweep at slow and fast, because ngspice logs it once at the
  nominal temperature. tc_trim sets ``option temp`` before each transient instead.
* A result is the last point of a transient or an operating point whose printed level shows
  the right state. Every bench prints the levels that rows bg_level, loop_level, force_level,
  tc_level, trim_level, psrr_level, noise_level and mux_level judge. The benches that change
  mode through the controller also print a level for every mode they enter (see Mux testbench).

Python model
------------

The model in model/ predicts the reference error after DAC kicks, the output noise and the
INL that code-dependent reference droop gives a 10-bit SAR. It takes its parameters from block
runs at the corner it runs at, and it is held against one transistor kick run of the whole
macro. The command bench ``python3 -m model.bench`` (bench ``model`` in signoff/misabref.toml)
writes and runs every deck itself and prints both sides. Rows model_settling and model_inl
read its figures, at the typical corner only, and model_bias_level checks the bias that the
buffer's block runs take. A dry run of ``signoff run`` with the bench alone showed that signoff
calls it at typical and at no other corner.

Equations
~~~~~~~~~

Charge sharing
   A discharged DAC capacitor joining the reference net moves the net to
   (Cnet V) / (Cnet + Cdac), so it drops by Q / (Cnet + Cdac) with Q = Cdac V. Cnet is the
   25 pF decoupling plus the macro's 80 fF wire load. A 2 pF kick at 1.195 V drops the net by
   88.4 mV.

Buffer
   ref_buffer is a transconductor into the net. Its output current is gm s(u) - v / Rout,
   where v is the net's deviation from its settled level and u is the input error delayed by
   one pole, the loop's second pole. s is the current of the DC sweep against input error,
   with the output conductance's share taken out and scaled to a slope of one at the
   balance. For small errors the buffer is therefore exactly the two-pole loop of the AC run
   (gm = 2 pi GBW Cload, Rout = A0 / gm). For large errors the current follows the class-AB
   sweep, and beyond the sweep's ends (+137 uA and -72 uA at +-173 mV) it stays at their
   values, which is the slew limit. The kicks never reach those ends (77 mV of input error at
   most).

Divider
   The input error is minus the tap's deviation. The tap follows the output at the divider's
   fast ratio, and the rest of its DC ratio through the divider's time constant, because
   XCUP and XCLO do not match the resistor ratio exactly. This doublet leaves the slow
   positive tail that the transistors show after each kick.

Noise
   The buffer's own output density and its gain from input to VOUT come from one .noise run
   of ref_buffer alone. The core's density at bufin comes from a .noise run of the core,
   amplifier, start-up, trim and mux. VOUT sees the RSS of the buffer's density and the core's
   density times that gain, integrated from 10 Hz to 1 MHz. The figure is an estimate from
   .noise, like the noise row.

SAR
   The SAR has a binary 2 pF DAC of 1024 units (a dummy unit included), bottom-plate
   sampling and an ideal comparator. At 1 MS/s it acquires for 200 ns and then has ten
   80 ns bit cycles. Each cycle connects the trial code's plates to the net and grounds the
   others. The level the net jumps to follows from the charge kept on the net, on the plates
   that stay on it and on the plates that join it, and afterwards the DAC loads the net with
   Con (1 - D), because the top plate follows D times the net (D is the trial code's share).
   The comparator decides at the end of the cycle against the net's level at that instant.
   A slow ramp is 16 inputs in each LSB, each converted four times in a row so that every
   conversion starts from the state that conversions of nearly the same input leave (1, 2,
   4 and 8 repeats gave the same INL in a check at 4 inputs a code). DNL and INL come from
   the code density with an end-point fit. The code density gives transitions only for a
   monotonic converter, so a code that falls along the ramp stops the bench.

Parameters
~~~~~~~~~~

Every block run uses the bench's ngspice header and netlist from signoff, so ref_buffer is its
extracted layout and the other blocks are schematics. The core's run goes first. It loads
ib_buf with a copy of the buffer's bias diode XMNB, its size read from ip/ref_buffer.spice,
through a 0 V sense source and prints that current (block_bias_ua) beside bufin. The buffer's three runs then get AVDD, that current
into ibias and that level at inp from ideal sources, so a fault in the core's bias reaches
every model figure, and model_bias_level holds the current to 3.4 to 4.6 uA around the core's
4 uA PTAT at 27 C. The kick run goes beside them. The first model fed the buffer an ideal
4 uA PTAT current and 1.2 V times 26/30, which no fault upstream could move.

The capacitor sizes and the kick timing are read from the macro's benches, so that the model
simulates what they simulate. benches/macro_pins.inc gives the decoupling, benches/kick_train.inc
the DAC and its connecting pulse (600 ns of every 1 us), benches/kick.sp the kick start and the
count of kicks, and benches/buffer_loop.sp the 27 pF AC load and the wire load on VOUT. A file
that does not hold its line exactly once stops the bench.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source
   * - Class-AB transfer (current against inp - tap)
     - DC sweep of ref_buffer alone, output held by a source from 1.0 to 1.4 V, fb on out
   * - DC gain, GBW, second pole, phase margin
     - AC run of ref_buffer alone into 27 pF, loop gain by a Tian probe between out and fb as
       in benches/buffer_loop.sp; the two-pole gain is fitted to loop / beta at the loop's
       crossover
   * - Divider doublet (fast ratio, time constant)
     - The same AC run, tap over fb, fitted with one pole and one zero from a thousandth of the
       crossover up to it
   * - Bias current into ibias, level at inp
     - Operating point of the core's noise run (current through a 0 V source in series with
       the bias diode, and bufin)
   * - Cdec, Cload, Cdac, wire load
     - AC current of lone cap_cmim and cparasitic devices of the benches' sizes in the DC run
   * - Settled level of the net
     - Output of the AC run's operating point
   * - Buffer and core noise densities
     - The two .noise runs above; the core's operating point is a 60 us transient from zero
       and its bufin level is printed and checked

The buffer's own output capacitance is part of gm in the AC fit and is left out of Cnet, so
the loop's time constant Cnet / (gm beta) is the one the AC run shows.

Figures
~~~~~~~

Model bench at typical (``signoff sim signoff/misabref.toml model --corner typical``),
extracted ref_buffer, schematic netlists of the other blocks, with the buffer's runs biased
from the core's run. It took 63 s of wall time and 1.5 CPU minutes, most of it in the kick
run, which runs beside the block runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - Droop at the kick (mV)
     - -88.51 (charge sharing)
     - -82.31 (lowest level in the first 20 ns)
   * - Error at t + 80 ns, worst of ten (mV)
     - -26.41
     - -26.87
   * - error_80ns_diff_pct
     - 1.7
     -
   * - Settling to 1 mV, slowest of ten kicks (ns)
     - 279.8
     - 258.2
   * - settle_error_pct
     - 8.4
     -
   * - Error at t + 500 ns, worst of ten (mV)
     - -0.022
     - +0.075
   * - Error at t + 950 ns after the tenth kick (mV)
     - +0.000
     - +0.006
   * - Output noise, 10 Hz to 1 MHz (uVrms)
     - 178.4 (buffer 44.6, core 172.8)
     -
   * - INL of a slow ramp (LSB)
     - 3.2
     -

The core's run gave 4.12 uA into the bias diode and bufin at 1.0416 V. The buffer's runs then
gave A0 = 48.5 dB, GBW = 2.82 MHz into 27 pF, a second pole at 5.23 MHz, a phase margin of
67.1 degrees, a divider that stays within 0.1 percent of its DC ratio up to the crossover,
which the model takes as flat, and a sweep slope of 472 uS at the balance. Before the model took the core's bias and before XCLO was sized on
the extraction (see Divider compensation), the CI run gave 303.8 against 276.2 ns (10.0
percent) and 3.5 LSB, with a divider fast ratio of 0.970 and 329 ns. The SAR model's worst
reference errors at the decisions are -7.4, -8.0, -5.2, -3.2 and -1.8 mV for bits 9 to 5 and
fall below 1 mV from bit 4 on. The error at t + 80 ns is the one that sets the INL, because
the SAR decides its MSB 80 ns after its DAC switches, and there the model is within 1.8
percent of the transistors. It is printed beside settle_error_pct and has no row.

With the followers' level shifts the second pole lumps a doublet at the crossover, so these
figures moved from the stage without input cascodes (GBW 2.58 MHz, second pole 6.75 MHz,
settling 172.4 against 184.2 ns, see Level shift bridged by too small a capacitor). The INL
row is a stretch row and misses: with 80 ns bit cycles the net is still several mV low when
the first bits are decided, and 1.17 mV on the net is one LSB at full scale.

What 0.25 LSB would need
~~~~~~~~~~~~~~~~~~~~~~~~

The SAR model was run on the block parameters of the run above with the buffer changed in two
ways (model, evaluated in Python on that run's folder). The figures use 64 inputs a code, and
the bench's ramp of 16 gives the same to within its 1/16 LSB step.

A linear buffer with a single pole, whose time constant on the 25 pF net is tau, gives an INL
of 0.20, 0.23, 0.27 and 0.28 LSB at tau of 22, 23, 23.5 and 24 ns. The first decisions set
it. At the MSB decision the net is still off by -V (C/4) / (Cnet + C/4) exp(-80 ns / tau), and the MSB's
transition moves by half of that, which tests/test_model.py holds as a known answer.

Raising today's GBW and second pole by the same factor keeps the phase margin and compresses
the recovery in time, but the INL does not fall steadily with the factor:

.. list-table::
   :header-rows: 1

   * - GBW and second pole
     - Error at the MSB decision (mV)
     - INL (LSB)
   * - 1.0 times
     - -7.42
     - 3.17
   * - 1.6 times
     - -0.87
     - 0.38
   * - 1.7 times
     - -0.31
     - 0.14
   * - 1.8 times
     - +0.12
     - 0.13
   * - 1.95 times
     - +0.58
     - 0.25
   * - 2.1 times
     - +0.86
     - 0.36
   * - 2.5 times
     - +0.98
     - 0.42
   * - 3.0 times
     - +0.62
     - 0.27
   * - 3.2 times
     - +0.46
     - 0.20

Between about 1.7 and 1.95 times the MSB decision falls near the zero crossing of the
recovery, and beyond it the decision sees the recovery's overshoot and the divider's positive
tail. A factor of 2.1 is therefore not enough on its own. A design aimed at this row should
take about 3.2 times, or recover without overshoot.

No static droop
~~~~~~~~~~~~~~~

The transistor kick train ends each period settled (+0.11 mV at t + 950 ns after the tenth kick),
although the buffer's open-loop gain is only 48 dB. A static reading of that gain puts the
average kick current (2.2 uA) through the closed loop's output resistance and predicts 6 mV
of droop. The model carries the transistors' behaviour: it ends the tenth period at +0.04 mV,
while its mean error over the train is -5.7 mV. The kick charge is returned during the
recovery, while the error is large, and not through a standing error. The same dynamic model
with a linear transfer of the sweep's slope also ends settled (+0.045 mV) but settles in
206.7 ns instead of 185.6 ns, so the class-AB shape of the sweep is worth 11 % of the settling
time (model, on the parameters of the model bench's run before the input stage and the dynamic
cascode gates were changed). Tests that typed in those figures went stale with every change of
the circuit and judged again what model_settling judges, so the tests now hold the model to
known answers of its own equations instead: a kick on a single-pole loop, the droop from
charge sharing, the divider's doublet and the INL of a single-pole buffer.

DC sweep against the transistor kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The output cascode gates follow x and da through Cbat, so a DC sweep, whose cascode gates sit
at vcp and vcn, could understate the transient current. In the kick run vcp0 moved -66 mV
while x moved -72 mV (20 ns after the kick), and XMPO kept 1.26 V across it, against 1.18 V in
the DC sweep at the same current. Both leave it well in saturation, so the fixed gates of the
sweep do not limit the current at the 29 uA that a kick needs. Fed the transistors' own input
error through the second pole, the model's current matched the kick's within 8 % from 60 ns
on. At the peak (30 to 40 ns) the transistors delivered 28.6 uA against 23.6 uA, because the
diode node x speeds up as its current rises while the model keeps the small-signal second
pole. This comparison was made on the bench's own decks run directly in ngspice (extracted
ref_buffer), with the current taken as C dv/dt of the net and the DAC.

What the model leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

* The cascode gates' memory. The charge that R_large passes during a kick returns through
  Cbat afterwards and pulls on x and da (see Kick train pump below). With R_large at 4 MOhm it
  is small, but the model has no term for it.
* The connecting switch's channel charge. About 0.2 pC returns to the net as XMCONN turns on,
  so the transistors' droop is 81.9 mV instead of 88.4 mV.
* The DAC switch opening at t + 600 ns (-2.1 mV at t + 650 ns). Settling is measured up to
  t + 590 ns, before the switch opens, on both sides.
* The drift of bufin over the train (+0.04 mV after ten kicks).
* The noise of the core's bias current into ref_buffer. With the followers' input cascodes
  (see Follower cascodes in triode when hot) the noise bench gave 204.3 uVrms for the whole
  macro, against the model's 178.8. Without them it gives 180.4 uVrms (noise, typical,
  ``signoff sim``, extracted ref_buffer, R_large still 1 MOhm), and the old deck gives
  182.8 uVrms on the same netlists. A copy with static cascode gates (experiment) gave
  176.0 uVrms. We did not split the 204.3 uVrms further between the input cascodes and the
  1 MOhm R_large.

Kick train pump
~~~~~~~~~~~~~~~

In the kick bench VOUT sat 0.177, 0.188 and 0.164 mV (typical, slow, fast) above its level
before the first kick at t + 950 ns after the tenth kick, and that shift was most of kick_error
(0.317, 0.324 and 0.311 mV, CI run with R_large 1 MOhm and Cbat 1 pF). The runs below are
experiments, ngspice on copies of the kick bench's deck at typical, each with the one change
named. The first group used the extracted buffer with the followers' input cascodes.

.. list-table::
   :header-rows: 1

   * - Change
     - After kick 1 (mV)
     - After kick 10 (mV)
     - Worst at t + 500 ns (mV)
   * - None (R_large 1 MOhm, Cbat 1 pF)
     - +0.096
     - +0.177
     - 0.317
   * - Ideal 50 Ohm switches for XMCONN and XMDIS
     - +0.081
     - +0.159
     - 0.320
   * - Cbat removed (static gates)
     - +0.055
     - +0.087
     - 0.198
   * - R_large shorted
     - +0.187
     - +0.250
     - 0.612
   * - R_large 100 kOhm
     - +0.182
     - +0.251
     - 0.540
   * - One kick only
     - +0.096
     - +0.001 (ninth period after it)
     - 0.210

The DAC switches' charge takes only 0.02 mV off the end error and leaves its growth from kick
to kick, so the pump is the buffer's. After a single kick the error decays over the following
periods (0.031, 0.018, 0.012, 0.007 mV), and those tails add up to the tenth kick's figure. The
charge that R_large passes while x and da swing during a kick returns through Cbat between the
kicks and draws current out of x and da, about the swing times the kick's duty over R_large,
so the output sources a little more. A shorter R_large moves the memory onto the weak diodes
at vcp and vcn and is worse. The runs below used the netlist without the input cascodes, on
the schematic, and a copy of the deck with 40 kicks for the steady state.

.. list-table::
   :header-rows: 1

   * - R_large, Cbat
     - After kick 10 (mV)
     - After kick 40 (mV)
     - Worst at t + 500 ns (mV)
     - kick_drift (mV)
   * - 1 MOhm, 1 pF
     - +0.161
     - +0.163
     - 0.252
     - 0.000
   * - 1 MOhm, 4 pF
     - +0.153
     -
     - 0.228
     -
   * - 4 MOhm, 1 pF
     - +0.092
     -
     - 0.160
     -
   * - 4 MOhm, 4 pF
     - -0.007
     -
     - 0.099
     - **0.137**
   * - 2 MOhm, 4 pF
     - +0.079
     -
     - 0.151
     - 0.059
   * - 4 MOhm, 2 pF
     - +0.081
     - +0.087
     - 0.148
     - 0.019

A larger Cbat only slows the approach to the same steady shift, and 4 MOhm with 4 pF read well
after ten kicks for that reason while its 16 us pole was still settling before the first kick
(kick_drift 0.137 mV against 0.1). The steady shift falls with R_large, as the current that
returns through Cbat does. R_large is now 4 MOhm with Cbat at 2 pF, an 8 us pole, and the shift
after 40 kicks is 0.087 mV against 0.163 mV, about what static gates leave. The rest is bufin's
drift over the train and the divider's slow settling, which the model carries. The gates still
follow x and da during each kick, as the design needs. The figures with the drawn buffer are in
the README (kick, CI run).

Failures met
~~~~~~~~~~~~

$ROOT in the controller's include
   The kick deck includes benches/misabref_tac.inc, whose d_cosim model names
   ``$ROOT/build/logic/misabref_tac.vvp``. ngspice reads that string literally and folds its
   case, and the run printed "Unable to open input file". The bench now copies the file that
   $ROOT names into its run folder under a lower-case name, and refers to it there.

Relative include in the copied file
   The first copy of misabref_tac.inc kept ``.include tac_buffer.inc``, which ngspice then
   looked for in the run folder ("Could not find include file"). Relative includes are made
   absolute in the copy.

Noise run without an AC source
   The first core noise deck had no AC value on AVDD. ngspice printed "ac input not found" and
   "no such vector" and still exited with 0. The bench now fails on such lines of the log, and
   tests/test_model_bench.py holds it to that with logs that carry a printed level beside the
   failure.

Model integration diverging
   The first tests used a second pole at 1 GHz, and the 1 ns Runge-Kutta step diverged. The
   step is now at most half the second pole's time constant, and a diverged state is an error.

Model without the divider doublet
   The first model had the divider flat at its DC ratio. It settled in 189.0 ns against the
   transistors' 195.6 ns, but its error at t + 500 ns was 0.001 mV where the transistors showed
   0.21 to 0.32 mV. With the doublet from the AC run it settles in 185.6 ns and shows +0.15 mV.

Planted fault
~~~~~~~~~~~~~

The fault bias_mirror_length_typo (tests/faults/bias_mirror_length_typo.patch) types bg_core's
mirror unit for ref_buffer's bias with l=2u, the length of its cascode, instead of 8u. ib_buf
then carries 17.3 uA instead of 4.1 uA, and the model bench's core run prints block_bias_ua of
17.32, so model_bias_level fails (``signoff sim`` of the model bench at typical on a patched
copy). The buffer's runs take that current too, and the model now moves with the transistors:
they settle in 169.6 ns against the model's 161.3 ns (4.9 percent), so model_settling holds.

The fault was first caught by model_settling alone (38.0 in the CI run), because the model's
block runs fed ref_buffer an ideal 4 uA and only the transistor kick saw the fault. That catch
came from the model's blind spot, so the block runs now take the core's bias and the fault is
aimed at the row that checks it.

Two slips were tried first on the kick deck alone. Half the width (w=2u, 2 uA) left the
transistors 5.6 mV off at t + 590 ns, so there was no settling time and the bench exited with
an error, which is no catch. w=3u gave 247.8 ns, 25 % from the model, too close to the limit.

Test-access controller
----------------------

misabref_tac (logic/misabref_tac.sv) has an 8-bit shift register, four select flops and four
key flops. At the load edge (rising TCK with TLD high) each select flop takes its bit of a
decode of the shift register, the key flops take the frame's key field, and the shift register
holds. A select pin is its own flop ANDed with the stored key, with the complements of the other
three select flops and with RST_N. At a load between two frames every input of that AND that
moves, moves the same way (the new select and the old select's complement rise, the old select
and the new select's complement fall, and the key stays 1010), so a load changes each select
once at most, whatever bits differ between the old and the new frame. The first controller stored the frame in a mode register and decoded that at the
pins, so a load from 0xA5 to 0xA0 could pulse FORCE on its way through 0xA4 (0xA1 to 0xA2 could
pulse SEL_VOUT, 0xA3 to 0xA4 SEL_VBG or SEL_PTAT) whenever the register's bits switched in an
unlucky order. RST_N clears every flop and also gates TDO and the selects, so all five pins are
low while RST_N is low, even where no edge has cleared the flops yet.

The key flops and the one-hot gate keep the protection of the stored frame. Select flops alone
that wake up at random with RST_N high would select a test mode in 15 of 16 states, and FORCE in
half of them. With the key and the other selects in each pin's gate, 4 of the 256 states of the
eight flops set a pin, as 4 of 256 states of the stored frame did, and never two at once. The
RTL run counts this on a copy of the controller without a clock, whose key and select flops are
set to each of the 256 states in turn with RST_N high (``power-up: 4 of 256`` in the log). The
controller without the key gate gave 64, and SEL_VBG without the other selects in its gate 11.

``make logic-bench`` runs the self-checking testbench (logic/misabref_tac_tb.sv) twice, on the
RTL and on a netlist in generic gates that Yosys makes from it (logic/misabref_tac_gates.ys).
The netlist's flops (logic/tac_sim_flop.sv) draw a clock-to-Q delay between 0.1 and 1 ns at
every edge, so flops loaded at one edge change in a random order, as on silicon, and a decode
of several flops shows its pulses there. Each run drives eight copies of the controller from
one tester at 10 MHz, with TDI and TLD changed at the falling edge of TCK, and checks:

* every output of every copy after every clock against a reference model of its own, which keeps
  the bits shifted since the last reset and decodes the loaded frame by a table of whole bytes
  (A1 to A4 hex);
* that a select changes only within 5 ns after a load edge or a fall of RST_N, and once at most
  in that window (loads from 0xA5 to 0xA0, 0xA1 to 0xA2, 0xA3 to 0xA4 and 0xA7 to 0xA8 are
  repeated eight times, besides the random frames);
* that all five outputs are known 0 whenever RST_N is low, sampled every 10 ns and at every
  change of an output (figure reset_unknown_outputs);
* that 4 of the 256 frames set a select once loaded.

The power-up holds RST_N low for 20 us without an edge and without TCK, as while DVDD ramps. In
the RTL run seven copies start with their flops preset (a select each, all four, or random
states, and TDO's bit high in five), and the eighth starts unknown. In the netlist run every
flop starts unknown. An output that depends on an uncleared flop under reset is then counted.

.. list-table::
   :header-rows: 1

   * - Run
     - Compared outputs
     - failures
     - reset_unknown_outputs
     - Select changes outside a load or twice after one
   * - RTL
     - 327696
     - 0
     - 0
     - 0
   * - Gate netlist, random flop delays
     - 327616
     - 0
     - 0
     - 0

``make logic-bench`` fails when either run reports a failure or an unknown output. signoff
reads no figure from a command that exits non-zero. A trial with that target as the logic bench
reported logic_bench and logic_reset as "not measured", and the planted fault
tac_shift_lsb_first was not caught ("no item of spec:logic_bench went from pass to fail"). The
logic bench therefore runs ``make -s logic-figures``, the same runs without that last judgment,
which fails only when a run gives no figures. With it the fault is caught (``signoff run
--only faults`` on a configuration holding the logic bench and that fault alone). Both runs
print their figures under the same names, and signoff judges every value printed.

The testbench was run on hand-made variants of the RTL, and each failed it. Figures are
failures and reset_unknown_outputs of the RTL run and of the netlist run.

.. list-table::
   :header-rows: 1

   * - Variant
     - RTL run
     - Netlist run
   * - First controller, with the frame decoded at the pins (presets aimed at its mode register)
     - 264, 12035
     - 988, 16040
   * - The same with TDO gated by RST_N
     - 264, 0
     - 988, 0
   * - TDO without its RST_N gate
     - 0, 12035
     - 0, 16040
   * - Selects without their RST_N gate
     - 0, 32092
     - 0, 64160
   * - Select flops loaded at every clock
     - 14256, 0
     - 14256, 0
   * - Select pins decoded from the shift register, no select flops
     - 18720, 0
     - 23142, 0
   * - Select flops without reset
     - 128, 16
     - 144, 16
   * - Shift register without reset
     - 480, 40
     - 776, 40
   * - Key 1011
     - 14760, 0
     - 14760, 0
   * - LSB-first shift
     - 47528, 0
     - 47528, 0
   * - Load on TLD low
     - 46544, 0
     - 46544, 0
   * - TDO from bit 6
     - 36440, 0
     - 36440, 0
   * - Synchronous reset
     - 16, 0
     - 16, 0
   * - Decode without bit 3
     - 1961, 0
     - 1961, 0
   * - Force mode code moved to 5
     - 5896, 0
     - 5896, 0
   * - Shift during the load
     - 29776, 0
     - 29776, 0
   * - Falling clock edge
     - 2928, 0
     - 2928, 0

On the first controller the RTL run found pulses too (264): the decode's key compare is a net
of its own that settles after the mode compare in Icarus's zero-delay evaluation. That depends
on the simulator's order of evaluation, and the netlist run is the check that does not. The
same controller on the previous testbench with its power-up presets removed gave failures = 0
and reset_unknown_outputs = 0, although TDO read X in all eight copies until the first TCK
edge under reset, because that testbench checked TDO only once an edge had cleared the
register.

The stock OpenROAD flow (logic/flow, ``make flow``) takes about 45 s on two cores. Its SDC gives
TCK a 100 ns period, the tester's inputs 0 to 10 ns after the falling edge, the outputs 20 ns
of setup before the next rising edge, and derates of 5 percent early and late on cells and
nets. The flow script times the final database with one Liberty corner loaded in each session,
on the flow's own extraction, and reports setup and hold at each. It also runs the router's rule
check on the database, fill included. These settings mattered:

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - DIE_AREA, CORE_AREA
     - 94 um square, core about 17.5 um in from each edge
     - A core sized by CORE_UTILIZATION follows the cell count. At 35 percent the die was 94 um
       square with the mode register, and with the select flops the core was 51.4 um wide, too
       narrow for the stock grid's TopMetal1 straps (PDN-0185)
   * - CORNERS, HOLD_SLACK_MARGIN
     - slow fast, 0.1 ns
     - The flow repairs setup at the slow and hold at the fast library
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - Liberty's fanout limit of 8 binds the clock tree too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, logic/flow/post_cts.tcl
     - Timing repair runs after the SDC is read again with the built tree propagated
   * - MAKE_TRACKS, FASTROUTE_TCL
     - 0.48 by 0.42 um up to Metal5, adjustment 0.3
     - The platform's tracks miss the cells' grid
   * - FILL_CELLS
     - fill_1 to fill_8
     - No decap cells

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow library (1.08 V, 125 C)
     - Fast library (1.32 V, -40 C)
   * - Setup slack (ns)
     - 18.880 (flow_setup)
     - 19.412 (flow_setup_fast)
   * - Hold slack (ns)
     - 0.398 (flow_hold_slow)
     - 0.138 (flow_hold)

Routing left 0 violations (``make flow``, routed layout). The worst setup path runs from RST_N
through its gate to TDO or a select pin, and the worst hold path from a select flop back to its
own input through the load mux. ``make flow`` fails when a figure misses its limit, and
signoff's flow bench runs ``make -s flow-figures`` for the reason given above.

In the macro runs the controller is its RTL in ngspice's d_cosim with Icarus
(benches/misabref_tac.inc). Receivers switch at about DVDD/2, and the register's outputs drive
the mux through buffers typed out from the library's buf_2 on DVDD, so that a select line falls
with DVDD as on silicon. slew, mux and cm_range load their frames through it. The frames come
from tools/tac_frames.py (``make frames``), at 10 MHz with TDI set at the falling edge. kick and
dc hold it in reset. ngspice can start Icarus only once in a process ("This VVP simulation has
already run and can not be reused"), and in the next analysis the co-simulator has no ports,
which signoff reports. The benches that run more than one analysis (tc_trim, startup, psrr,
noise) therefore use benches/misabref_tac_reset.inc. That view is the same output buffers with
their inputs at the reset level, which is what the RTL drives while RST_N is low. With the slew,
mux and cm_range frames loaded through the RTL, the figures are those of the earlier benches
with ideal select drivers: slew at slow, 14.19 V/us; force exit at typical, 8.2 us; and the
window at typical, 141.6 mV (signoff sim). The supply rejection moved when the controller went
into the macro: at slow from 84.8 to 71.2 dB, and at fast from 61.3 to 60.4 dB (psrr, signoff
run). With the buffers' outputs replaced by 1 kOhm to ground and the wiring kept, the slow run
gives 84.8 dB again, and a 200 us transient operating point gives 71.2 dB as the 100 us one
does (experiments on the slow deck). So the path runs through the select lines, which the
library buffer holds low through more resistance than 1 kOhm, and AVDD reaches them through
the level shifters. At slow the core's rejection at 10 kHz falls from 66.0 to 62.9 dB, and the
partial cancellation between the core and the buffer that gave 84.8 dB at VOUT is lost. The
row's limit is 45 dB.

With the select flops, mux at typical prints the same figures as with the mode register, to
every printed digit: 1.0413 V on ATEST in observe VBG, VOUT at 0.92368 V in force mode from
0.8 V, an observe recovery of 0 us and a force exit of 8.2058 us (``signoff sim`` with
``--samples 0``, extracted ref_buffer, once before and once after ``make logic``).

Mux testbench
-------------

The mux testbench (benches/mux.sp) loads eight frames through the controller's RTL and judges a
level in every mode it enters, because a time or an error alone reads zero when the controller
never leaves normal mode. It runs the review's two hard cases, DR-8 and DR-9, and between them
the production test's steps 3 to 5 with the tester's source and meter set as the datasheet
sets them. The tester is 100 pF and a 1 GOhm meter on ATEST, with a source behind 1 kOhm that
can be switched off.

.. list-table::
   :header-rows: 1
   :widths: 9 13 40 38

   * - Load (us)
     - Mode
     - Tester
     - Rows
   * - 60
     - observe VBG
     - Source off since power-up, ATEST at 0 V (DR-8).
     - mux_observe_recovery, mux_observe_vbg_level
   * - 165
     - normal
     - Source on at 1.10 V from 250 to 265 us.
     - mux_observe_exit, mux_vbg_release
   * - 270
     - observe VOUT
     - Source off, ATEST preset at 1.10 V.
     - mux_observe_vout
   * - 290
     - normal
     - Source on at 1.05 V from 292 us.
     - mux_normal_level
   * - 300
     - force
     - 1.05 V, then 0.8, 1.0, 1.2, 1.4 and 1.6 V for 6 us each from 302 us, then 1.05 V.
     - mux_force_level at each step
   * - 340
     - normal
     - 1.05 V.
     - mux_normal_level
   * - 440
     - force
     - 1.05 V, then 0.8 V from 445 us (DR-9).
     - mux_force_level
   * - 465
     - normal
     - Still driving 0.8 V.
     - mux_force_exit, mux_level

A level is read at the end of its mode, before the next change of the tester or the mode. A return is the time from the load until VOUT
stays within 1 mV of its reference, with the last crossing interpolated between time points. The
reference is VOUT before the select for observe VBG, and the run's final VOUT for both returns to
normal mode. Each timed window is 105 us, so a VOUT that never comes back reads 105 us and fails
its 100 us row. The force level is VOUT against v(out)/v(tap) of the buffer times ATEST, as in
buffer_force. That ratio reads 1.15384 to 1.15386 at every step and corner, 1 + 4/26 to within
2e-5, so the extracted divider holds the ratio of its equal units.

Normal mode after a test mode is shown while the tester drives ATEST. After observe VOUT, a switch
left closed would pull VOUT toward the 1.05 V source. After observe VBG the hold keeps VOUT still
in either mode, so mux_vbg_release reads vbg instead, with the source at 1.10 V. After force, a
VOUT still forced from 1.05 V would sit 11 to 22 mV above the normal level.

Figures from ``signoff sim signoff/misabref.toml mux --samples 0`` at each corner, ref_buffer
extracted and every other block from its schematic:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
   * - mux_observe_recovery (us)
     - 100 max
     - 0
     - 0
     - 0
   * - mux_observe_vbg_level (V)
     - 1.0 to 1.1
     - 1.0413
     - 1.0443
     - 1.0347
   * - mux_observe_exit (us)
     - 100 max
     - 0
     - 0
     - 0
   * - mux_vbg_release (mV)
     - 1 max
     - 0.0031
     - 0.0013
     - 0.0005
   * - mux_observe_vout (mV)
     - 1 max
     - 0.011
     - 0.011
     - 0.013
   * - mux_normal_level (mV, worse of two)
     - 1 max
     - 0.0092
     - 0.0074
     - 0.0012
   * - mux_force_level (mV, worst of six)
     - 10 max
     - 2.62
     - 3.44
     - 4.45
   * - mux_force_exit (us)
     - 100 max
     - 8.23
     - 10.86
     - 6.01
   * - mux_level (V)
     - 1.164 to 1.236
     - 1.1968
     - 1.2002
     - 1.1896

slew and cm_range print the same force level before their step and their ramp, 0.8 V at ATEST.
slew_force_level reads 0.53 mV at slow (0.61 mV at typical and 4.45 mV at fast, not judged,
because the bench runs at slow alone in the sign-off run), and cm_range_force_level 0.60, 0.55
and 4.44 mV at typical, slow and fast (signoff sim).

Copies of the decks with one change each (experiments, typical, ``signoff sim`` on a copied
configuration) show that the rows catch a controller that does not change mode:

* RST_N held low for the whole run. The mux testbench as it was before this release met all its
  rows (0 us, 0 us and 1.1968 V). Now mux_observe_vbg_level reads 55 uV, mux_observe_vout
  97.0 mV and mux_force_level up to 649 mV. cm_range_force_level reads 273.7 mV (force_tracking
  641.6 mV), and slew at slow finds no step, so the run is void.
* The normal-mode loads at 165 and 340 us left out. mux_vbg_release reads 49.8 mV and
  mux_normal_level 14.2 mV.
* The normal-mode loads at 290 and 465 us left out. VOUT is 26.9 mV low at 299 us, pulled
  through the observe VOUT switch, and the run ends forced at 0.924 V, so mux_level,
  mux_observe_exit (105 us) and mux_normal_level fail. mux_force_exit reads 0 us there, because
  its reference is then the forced level, and mux_level carries that case.

The bench took 41.6 s of CPU time in its earlier form, with four frames in 300 us, and takes
42.4 s now (``/usr/bin/time`` around ``signoff sim`` at typical with ``--samples 0``, the two
run one after the other). It simulates 570 us and loads eight frames. A frame with its mode
change costs 2.6 to 5.9 s, about 470 to 1050 time points for the 3 ns edges of 0.9 us and the
mode change, so the frames take two thirds of the run. Two settings pay for the rest, and
neither moves a figure (experiments on the deck with the one setting changed):

* Steps of up to 200 ns instead of 50 ns took 47.2 s against 64.8 s at typical on a loaded
  machine. mux_force_exit read 8.249 against 8.252 us at typical, 10.911 against 10.910 us at
  slow and 6.016 against 6.022 us at fast, and every level agreed to 1 uV. 100 ns gave the same
  figures in 54.4 s.
* KLU instead of the default solver took 43.0 s against 49.4 s with the same figures.

Three waits are shorter than the production test's 100 us: observe VOUT is read after 19 us,
each force step 4 us after its ramp, and normal mode 9 us after the load from observe VOUT. A
copy with every wait at 100 us (experiment, typical and fast) moved no level by more than
about 10 uV and mux_force_exit by less than 0.01 us. The wait after the production test's return from force
stays at 100 us. After 20 us mux_normal_level read 0.073 mV at typical and 0.033 mV at fast,
against 0.001 and 0.0002 mV after 100 us.

CI time
-------

The whole ``.ci/run`` took 25 to 32 minutes on this machine, 60 % of it in tc_trim, when the
aim is 20 minutes. It now takes 16 min 42 s in a clean clone with an empty HOME (108 CPU
minutes on 8 cores), with the same rows and samples, for these reasons:

* KLU in every run but the noise analyses (see Simulator practice).
* No separate op before an ac or noise run (see Simulator practice).
* tc_trim measures six temperatures (-40, -10, 35, 65, 95 and 125 C) besides the 27 C trim
  point, instead of twelve 15 C apart. A coarser grid can only shrink the box, so both grids
  were run on the same netlists (the twelve-point deck on a copy, ``signoff sim`` at each
  corner, and the first four mismatch samples, whose fourth is the worst of the 30). The six
  points give the same box to 0.001 ppm/C at typical and fast, on samples 2 to 4 and on the
  worst sample (46.703 ppm/C), 0.015 ppm/C less on sample 1, and 0.232 ppm/C less at slow on
  each supply, where the curve's top falls between the points (10.992 against 10.760 ppm/C at
  3.0 V). On the earlier netlists and the CI run's twelve-point logs the six points gave the
  box within 0.39 ppm/C on all 39 runs.
* The level rows of tc_trim (tc_level and trim_level) are judged on the three supply runs that
  row tc needs. Judged at each corner alone they made signoff run the bench a fourth time
  there, 42 runs instead of 39.
* The resistors' noise check has a deck of its own, so the noise bench runs its transient
  operating point once instead of four times.

CPU time of each bench in that CI run, read from /proc for every process the run started:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU minutes
   * - tc_trim
     - 39
     - 54.1
   * - buffer_force
     - 3
     - 8.2
   * - cm_range
     - 3
     - 7.5
   * - buffer_loop (misabref)
     - 3
     - 6.4
   * - buffer_loop (ref_buffer)
     - 3
     - 6.3
   * - bg_loop with the planted Miller capacitor fault
     - 3
     - 5.9
   * - dc
     - 30
     - 5.1
   * - kick
     - 3
     - 2.9
   * - mux
     - 3
     - 2.3
   * - startup
     - 6
     - 2.2
   * - psrr
     - 3
     - 1.5
   * - model, and the model with the bias mirror fault
     - 5 and 5
     - 1.2 and 1.1
   * - bg_loop, slew, noise
     - 3, 1, 1
     - 0.7, 0.7, 0.6
   * - flow, logic, layout checks, resistor_noise and signoff's own processes
     -
     - 1.4 in all

In that run signoff started the benches of the locked rows first and those of our own rows
after them, so buffer_force and cm_range started when tc_trim was done and set the last three
minutes of the spec check. The
planted Miller capacitor fault follows, and its bg_loop runs take two minutes each, because the
unstable loop keeps the transient operating point oscillating.

The cascoded followers added follower_loop (three operating points at each corner, in both
configurations, about 14 CPU minutes), the start-up bench's finer steps and eight transistors
and two capacitors to every macro run, and the same CI took 129 to 143 CPU minutes. Three
clean-clone runs of the same work took 19 min 57 s, 20 min 3 s and 21 min 17 s, because the
machine's speed varied. In each, the drawn buffer's configuration ran beside the macro's spec
runs and slowed them, while the macro's fault runs at the end left five cores idle for about
three minutes. ``make signoff`` now starts the drawn buffer's configuration at the lowest CPU
priority, so that its runs take the cores that the macro leaves idle. The next two clean-clone
runs took 19 min 1 s (134 CPU minutes) and 18 min 33 s (132 CPU minutes) with every figure the
same, the macro's spec check 902 s against 981 s before.

The repairs of the drawn buffer (see Drawn buffer) split XMPO, XMNO, XMPX, XMPY, XM2A and XM2B
into 4 um fingers, 16 more devices in every macro run. Two copies of tc_trim's typical runs,
one on the netlists before and one after, side by side with the same load, took 264 and 278 s
a run, about 5 percent more. Two clean-clone CI runs of those repairs took 21 min 29 s and
20 min 35 s with identical figures, the macro's spec check 1043 and 994 s and its planted faults
234 and 231 s. In the first, the Miller capacitor fault's bg_loop at slow took 180 s of them.

Corner crossings
----------------

``make crossings`` runs each block's shortest benches outside signoff on the schematic netlists,
three at a time, with the kit's corner sections set directly. Supplies are 3.0 V and 1.08 V at
the hot and low-supply crossings, 3.6 V and 1.32 V at ff and -40 C, and 3.3 V and 1.2 V
otherwise. Every run in the first table reached its end (build/crossings/summary.txt, from the
netlists before the followers lost their input cascodes and R_large went to 4 MOhm).

.. list-table::
   :header-rows: 1

   * - Crossing
     - bg_loop PM (deg)
     - buffer_loop PM (deg)
     - buffer_force PM (deg), error (mV)
     - Window margin (mV)
     - Force tracking (mV)
     - Start-up (us), VOUT (V)
     - Force exit (us)
   * - ss, 125 C, 3.0 V
     - 61.5
     - 74.1
     - 72.5, 4.4
     - **84.3**
     - 5.0
     - 19.9, 1.194
     - 8.4
   * - ff, -40 C, 3.6 V
     - 59.7
     - 74.3
     - 75.1, 2.1
     - 124.3
     - 5.7
     - 22.1, 1.196
     - 8.2
   * - ff, 125 C, 3.0 V
     - 66.3
     - 73.0
     - 71.9, 3.6
     - 174.3
     - 5.3
     - 19.3, 1.195
     - 8.1
   * - sf, 27 C
     - 64.6
     - 74.4
     - 74.0, 2.5
     - 116.6
     - 5.3
     - 21.1, 1.197
     - 8.2
   * - fs, 27 C
     - 69.2
     - 74.2
     - 74.6, 2.8
     - 166.5
     - 4.7
     - 21.3, 1.197
     - 8.1
   * - ff, passives wcs, 27 C
     - 67.7
     - 75.5
     - 75.8, 2.2
     - 207.0
     - 4.8
     - 26.0, 1.203
     - 10.3
   * - ss, passives bcs, 27 C
     - 64.7
     - 72.8
     - 72.2, 3.1
     - **78.2**
     - 5.4
     - 17.0, 1.192
     - 6.1

Every row of the macro holds at the crossings except the normal-mode window (row buffer_window,
100 mV from V0 to the nearer edge), which misses at the two ss crossings. Its lower edge sits
at 0.955 V and 0.960 V there, against V0 of 1.039 V and 1.038 V. VOUT is still in regulation,
but the margin for offset and ripple is 78 to 84 mV. Observe recovery is 0 us at every
crossing, and no run stopped.

With the present netlists, cm_range and buffer_loop were run again at every crossing. The
crossing script had to learn the controller's includes and its lv MOS first, because since the
controller entered the macro it stopped cm_range and mux at once ("Could not find include
file misabref_tac.inc"). Every run reached its end.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Window margin (mV)
     - Force tracking (mV)
     - Least VDS - VDSAT (mV)
     - buffer_loop PM (deg)
   * - ss, 125 C, 3.0 V
     - 104.3
     - 5.0
     - 71.5
     - 71.7
   * - ff, -40 C, 3.6 V
     - 215.7
     - 5.5
     - 162.8
     - 71.6
   * - ff, 125 C, 3.0 V
     - 199.3
     - 5.5
     - 126.4
     - 71.3
   * - sf, 27 C
     - 136.6
     - 5.0
     - 97.7
     - 71.8
   * - fs, 27 C
     - 186.6
     - 4.4
     - 138.6
     - 71.7
   * - ff, passives wcs, 27 C
     - 227.0
     - 4.5
     - 173.8
     - 73.1
   * - ss, passives bcs, 27 C
     - **98.2**
     - 5.0
     - 63.4
     - 70.1

The wider sinks moved the window's lower edge down by about 20 mV, and the input stage keeps at
least 63 mV of saturation margin at every crossing. The window still misses its own 100 mV at
ss with bcs passives, 98.2 mV, with its lower edge at 0.940 V against V0. That case stays in
signoff/pending (crossing_window).

On the cascoded stage, ``make crossings BENCHES="buffer_loop cm_range follower_loop"`` ran
again at every crossing, with ss MOS, bcs passives, 125 C and 3.0 V added, where the window's
lower edge is lowest. Every run reached its end, on the schematic netlists.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Window margin (mV)
     - Force tracking (mV)
     - Least VDS - VDSAT (mV)
     - buffer_loop PM (deg)
     - Follower peaking (dB)
   * - ss, 125 C, 3.0 V
     - 104.3
     - 4.9
     - 71.8
     - 69.8
     - 0.07
   * - ff, -40 C, 3.6 V
     - 215.7
     - 5.3
     - 162.9
     - 70.2
     - 0.43
   * - ff, 125 C, 3.0 V
     - 199.3
     - 5.4
     - 133.1
     - 69.5
     - 0.16
   * - sf, 27 C
     - 136.6
     - 4.9
     - 97.8
     - 70.2
     - 0.22
   * - fs, 27 C
     - 186.6
     - 4.3
     - 138.8
     - 70.2
     - 0.28
   * - ff, passives wcs, 27 C
     - 227.0
     - 4.4
     - 173.9
     - 71.6
     - 0.18
   * - ss, passives bcs, 27 C
     - **98.2**
     - 4.9
     - 63.6
     - 68.5
     - 0.35
   * - ss, passives bcs, 125 C, 3.0 V
     - **89.6**
     - 5.1
     - 52.8
     - 67.8
     - 0.20

Every device of the input stage stays saturated at every crossing, the least being XM2B at
52.8 mV at the new crossing, and the followers peak by 0.43 dB at most. The window's lower edge
did not move, and the new crossing misses its own 100 mV by more than the old one, 89.6 mV with
the edge at 0.945 V against V0 of 1.035 V. Both stay in signoff/pending (crossing_window).

Design failures
---------------

Kick train pump
   Over the kick train VOUT rose 0.177 mV at typical above its level before the first kick, by
   t + 950 ns after the tenth kick. The charge R_large passed during each kick returned through
   Cbat and pulled on x and da between the kicks. R_large went from 1 to 4 MOhm and Cbat from
   1 to 2 pF (see Kick train pump under Python model). A first try with 4 pF left a 16 us pole
   still settling before the first kick, and kick_drift read 0.137 mV against 0.1.

Operating point moved with the transient op's step
   With the transient operating point's steps at 20 ns instead of 10 ns, to save CPU time,
   bg_loop_pm at typical moved by 1.4 degrees and psrr by 10.5 dB while every printed level held
   (see Simulator practice). The steps stay at 10 ns.

Crossing runs stopped on the controller's include
   Since the controller entered the macro, ``make crossings`` stopped cm_range and mux at once
   ("Could not find include file misabref_tac.inc"), because kit_run.sh made only the ip
   includes absolute. It now writes the deck's own includes in, takes $ROOT as the project and
   loads the lv MOS corner for the controller's buffers.

Datasheet tables naming an extracted buffer in bg_loop
   The table generator labelled every schematic bench "schematic, ref_buffer extracted",
   bg_loop too, which holds no buffer, and printed the controller's figures under Typical. It
   now names an extracted cell only where the bench's netlist holds it, and lists the rows of
   benches without an analog corner in a table of their own.

Follower cascodes in triode when hot
   An operating point at ff, 125 C and 3.6 V put 19 mV across XMC1A against a VDSAT of about
   180 mV, and XM1A's drain 110 mV from XM3A's. No row saw it, because buffer_window judges the
   closed-loop gain and the open-loop gain is set by the divider. The input cascodes were taken
   out and the cross-coupled cascodes biased from replicas. Row buffer_saturation holds the
   margin at every corner, and the input cascodes are back on a level shift (see Input stage
   headroom).

Level shift bridged by too small a capacitor
   The first netlist of the change had 1.5 pF across each level shift. 1 pF, tried next for the
   buffer's phase margin (68.5, 70.5 and 65.5 degrees at typical, slow and fast against 66.4,
   68.5 and 63.3, buffer_loop, signoff sim, extracted ref_buffer), failed model_settling at
   43.5 % in the first signoff run of the change. The transistor kick settled to 1 mV in 190 ns
   and the model in 273 ns. A small kick (0.2 pF, experiment on the schematic with the drawn
   wiring's largest loads) showed lobes of about 1 % of the step in the transistors' recovery,
   at 180 and 280 ns, which sit at the 1 mV band of an 82 mV kick and which the model's two-pole
   loop does not carry. Fits of the open-loop gain with a forward doublet, over bands around the
   crossover, did no better (223 to 326 ns, experiment on the model's own block runs). The
   capacitor is 1.5 pF, which gives 10 % (model bench, signoff sim, extracted ref_buffer).

Level shift sized for pole-zero cancellation
   A capacitor of 3.6 pF, whose ratio to C(da) equals the level shift's gm / (gm + gmb), makes the
   shift flat and left the follower's loop without peaking, but the transistor kick then settled
   in 430 ns with 0.51 mV left at 500 ns, because ha carried the series capacitance through the
   large-signal recovery (model bench, signoff sim, extracted ref_buffer). It was not kept.

Start-up at slow with a 1 ms ramp stopping in Q1
   With the level shifts in, the 1 ms start-up at slow stopped on "timestep too small" near
   560 us, at about 1.65 V of AVDD (named at ib_ea in one run and at Q1A in another), where it
   had passed before. With steps of 500 ns or 200 ns instead of a thousandth of the ramp, the
   same deck reached its end with the same start-up time, 630 us (experiment, schematic). The start-up
   bench steps at a two-thousandth of the ramp.

Level printed below the row's unit
   follower_step_level read "not measured": the held output puts the tap within a few uV of its
   step, and signoff took 0.0006 mV for a figure printed in the wrong unit. The bench lists
   step_error_mv in as_printed, as kick does for its drift.

Capacitors placed with the divider's first
   Placing XCUP and XCLO next to the divider, to shorten the tap's track, moved the extracted
   buffer's margin from 66.4 to 65.6 degrees at typical and from 63.3 to 62.4 at fast
   (buffer_loop, signoff sim, extracted ref_buffer), because the level shifts' and Cbat's plates moved away from
   their devices. The capacitors stay in the netlist's order.

Controller never cleared in the co-simulation
   The first whole run with the controller in the macro failed mux_observe_recovery at slow
   (105 us, signoff run). VOUT was 0.24 V instead of 1.200 V when observe VBG was entered at
   60 us, and bufin then held that level until normal mode returned. Icarus clears the flops
   on a falling edge of RST_N, and the benches hold RST_N low from time zero, so the register
   stayed unknown through the reset. Once RST_N rose at 17 us the selects were unknown, and the
   co-simulation drove them at half of DVDD into the level shifters. The controller's view now
   holds the register's RST_N high for the first nanosecond, while DVDD is still zero, so the
   RTL sees the falling edge that silicon does not need. mux at slow then gave 0 us and 10.9 us
   (signoff sim). Typical had passed before the fix, with the same unknown selects.

Reserved bit and reset in the controller's decode
   The first run of the controller's testbench found two faults. With RST_N high, 8 of the 256
   register states set a select, where the register table allows 4, because the decode ignored
   bit 3 (A9 to AC hex selected a test mode too). A test mode now needs bit 3 at 0. With the
   registers preset to the key and a test mode at time 0 and RST_N low from the start, the
   select stayed high through the whole 20 us power-up. The asynchronous clear acts on an edge
   of RST_N in simulation, and a RST_N held low from the start has none, which is also how the
   d_cosim runs start. RST_N now gates the decode, so every select is low while RST_N is low,
   whatever the registers hold. The testbench then printed ``failures = 0`` and
   ``reset_unknown_outputs = 0`` after 221416 output comparisons, against 1857 and 10026 on the
   RTL as first written. TDO still showed the preset register until the first TCK edge under
   reset, because only the selects were gated (see TDO unknown under reset).

Select pulses at a load
   The first controller decoded its stored frame at the pins. A load that changes several bits
   (0xA5 to 0xA0, 0xA1 to 0xA2, 0xA3 to 0xA4) passes through other frames while the bits switch,
   and the decode can pulse FORCE, SEL_VOUT or SEL_VBG on the way. The RTL testbench could not
   see it, because a zero-delay register changes all its bits at once. The selects are now
   flops loaded from a decode of the shift register, and the testbench's netlist run, whose
   flops switch in a random order, holds each select to one change a load. On the first
   controller it counted 988 failures (see Test-access controller).

TDO unknown under reset
   With the testbench's power-up presets removed, TDO stayed X in all eight copies through the
   whole 20 us reset, and the testbench still printed ``reset_unknown_outputs = 0``, because it
   checked TDO only once an edge had cleared the register. RST_N now gates TDO as it gates the
   selects, the testbench checks every output whenever RST_N is low, and one copy in the RTL
   run and every flop in the netlist run start unknown.

Bench target that passed with failures
   ``make logic-bench`` checked only that the figure lines were printed, so it exited 0 with
   failures. It now fails when either run reports one. signoff then read no figure from it, so
   signoff's logic and flow benches call the -figures targets (see Test-access controller).

Pre-increment on an array element in Icarus
   ``++select_changes[u][k]`` in a testbench task compiled, and vvp refused the program
   ("unresolved functor reference"). The count is now written as an assignment.

Core too narrow for the power grid
   With four select flops in place of the mode register, and before the key flops were added,
   the controller had 12 flops instead of 16, and a core sized at 35 percent utilization came
   out 51.4 um wide. The flow stopped at the power grid (PDN-0185, TopMetal1 straps need more
   width). The floorplan is now fixed at a 94 um die, the size it had before.

Random power-up selecting a test mode
   The select flops first carried no key, so a controller that woke up at random with RST_N high
   selected a test mode in 15 of 16 states instead of the 4 of 256 that review case DR-5 asks
   for. Four key flops, loaded with the frame's key field, and the other selects' complements now
   gate each pin (see Test-access controller).

Cold transients at the slow corner
   At slow with the 1 ms ramp the first cut stopped near AVDD = 0.69 V ("timestep too small").
   The device named moved between the bipolars, and gmin, rshunt, trap and self-heating did not
   move the time point. Cut-down runs isolated it to the core with both test_mux and ref_buffer.
   In the last points the mux's AVDD-domain gates were changing state, and its break-before-make
   NOR pair was a cross-coupled latch that resolved regeneratively at that supply. Both delays
   are now fed forward from force_hv and force_n, with no path through the other side's gates.
   The T-switch middle nodes floated on junction capacitance while AVDD was below the
   thresholds, were charged by gate coupling and then snapped to their level in picoseconds
   when the logic resolved, so each now carries 50 fF. The 1 ms start-up at slow reaches its end
   (startup, slow, 1 ms ramp: 664 us, VOUT 1.2002 V).

Core at 0 V after a slow supply ramp
   One run of the first cut at slow with the 1 ms ramp, DVDD after AVDD, printed VOUT at
   0.05 mV. That run had stopped early on the timestep error above, and the bench printed the
   level of the aborted run. The start-up bench now takes figures only from a run that reaches
   its end, and ngspice's error voids the run.

Trim search reading a lost vector
   The first successive-approximation trim search stored the supply in a vector made after the
   first operating point, and ngspice drops such vectors with the next analysis. Every code then
   took the same bits. Every vector the search uses is now made before the first analysis.

Operating points from guesses
   The op-based benches started from generated guesses that chose their corner by dvdd, so a
   mismatch sample or a changed circuit started from guesses for another state. Force mode at
   slow found no operating point, and tc_mismatch lost 7 of 30 samples at typical. The guesses,
   their generator and its tests are gone, and the benches take transient operating points as
   described above.

False tc point at 95 C
   One tc point at slow came from ngspice's 10 us transient fallback, with VOUT at 1.104 V, and
   made the figure 506 ppm/C. tc_trim now prints VOUT at each temperature under row tc_level.

Slope after trim
   See Core voltage and trim ratio above: 38.7 ppm/C at typical before, 15.8 after (tc_trim).

Mode entry not judged in the mux testbench
   mux_observe_recovery and mux_force_exit read 0 us, a pass, when the controller never left
   normal mode, and the levels printed beside them were judged by no row. The force-exit window
   also ran exactly 100 us to the end of the run, against the run's last point, so a VOUT still
   moving at the end read just under 100 us and passed. The bench now judges a level in every
   mode it enters, and each timed window is 105 us (see Mux testbench). slew and cm_range judge
   their force level as well.

Production test fighting VOUT
   Step 5 of the first procedure drove ATEST at 1.05 V while observe VOUT was still loaded, and
   then loaded 0xA4 from 0xA3, which changes three mode bits at once. With the return to normal
   left out of the mux testbench (experiment, typical), the source pulled VOUT 26.9 mV low
   through the observe switch. The procedure now goes through 0xA0 between test modes, switches
   the source off in observe modes and presets it before every load, and the mux testbench runs
   its steps 3 to 5.

Observe recovery of 102.8 us
   Observing VBG pulled vbg down through the tester's 100 pF, and the buffer followed it from
   bufin. Observe VBG now also opens the vbgf path, and bufin holds its level, so VOUT does not
   follow vbg at all. Three holds were tried:

   * 2 pF on bufin: VOUT stepped by 1.01 mV when the path opened, the channel charge of the
     1 um NMOS switch, and the row read 105 us at typical because VOUT stayed just outside
     1 mV for the whole observe window. A 0.5 um NMOS cut the step to 0.36 mV (mux, typical).
   * The force path then charged the 2 pF through its switches, and the slew rate at slow fell
     to 7.7 V/us. Force switches twice as wide brought it back, but at fast (125 C) the gate-
     induced drain leakage of the PMOS switches on bufin charged the hold by 2.8 mV in 105 us,
     and the row read 105 us again (mux, fast). Runs with single switches resized (experiment)
     showed that the leakage scales with the PMOS width, about 0.5 mV per um in 105 us.
   * The hold is now 8 pF behind an NMOS switch gated by force_n, closed in normal and observe
     modes and open in force mode, and the force switches have their first widths. The force
     path sees only the buffer's input, the leakage moves the hold by 0.46 mV in 105 us at
     fast, and the step on entry is 0.11 mV (experiment, mux deck at fast). The CI run reads
     0 us at every corner. The filter capacitor is 2 pF, so that Rf still sees 10 pF with the
     path closed.

Slew rate of 7.7 V/us at slow
   With the extracted buffer and the first 2 pF hold on bufin, the force-mode step at slow
   reached 7.7 V/us from 10 to 90 percent (slew, slow). Two causes added up: the divider's
   doublet left the last 13 percent of the step to a 270 ns time constant, and the force
   switches charged the hold with about 25 ns. XCLO makes the divider flat (see Divider
   compensation), and the hold now opens in force mode, so the row reads 14.1 V/us (slew, slow,
   CI run).

Errors in the rewritten benches
   The first transient tc_trim named its temperature loop variable ``temp``, and ngspice
   reported "bad type given for option temp" at every point, which voids a run. The variable
   is now ``t``. The first transient cm_range took its measures before ``linearize``, which
   makes a new plot without them, so every later line failed. The measures are now taken on the
   linearized plot. Both were found in the bench's first run at typical.

Kick drift of 0.36 mV at slow
   With the first 2 pF hold added to the filter's 10 pF, the filter's time constant grew by a
   fifth, and at slow (rhigh at wcs and -40 C) VOUT still moved by 0.36 mV in the 9.5 us before
   the first kick (kick, slow). With the filter capacitor cut to keep 10 pF in all it was
   0.102 mV, because the slow corner's start-up takes 29 us and its filter about 3 us. The kick
   train now starts 60 us after the ramp ends instead of 50 us, and the drift is 0.013 mV
   (kick, slow).

Bandgap loop margin of 38 degrees
   The error amplifier's second stage sank its current through a mirror of ibias. Because
   ibias comes from the core, it falls as vg rises, so the sink formed a local positive loop
   around vg. With the sink replaced by a 930 kOhm rhigh load the margin rose to 80 degrees
   (bg_loop, typical).

Supply rejection at vbg of 46 dB
   The resistor load references vg to ground at low frequency, so vg follows AVDD only through
   the loop gain. A smaller Miller capacitor (1 pF to 0.3 pF) raised the loop crossover from
   175 kHz to about 900 kHz. The rejection at 10 kHz is now 67 dB at vbg (psrr, typical) and
   the margin 69 degrees.

Output noise of 384 uVrms
   The error amplifier's input pair, folding sinks and loads were small, and their noise reaches
   VOUT about 8.4 times larger. A 400 um2 input pair, 60 um2 long-channel sinks and 48 um2 loads
   brought the integrated noise to 169 uVrms (noise, typical).

Force pair breaking the follower
   The force pair first fed its current into the follower node sa. The follower then lost its
   bias, da went to AVDD and the output sink turned fully on (VOUT 200 mV off at 0.8 V). The
   force pair now drives its own NMOS mirrors, one into the output and one out of x. In force
   mode the followers' bias, their cascode gate and the gates da and db are switched off, so
   the class-AB path leaves the output to the force pair. Force tracking went from 29 mV to
   1.9 mV at fast (cm_range, DC sweep at the time). With the final force stage and the
   quasi-static ramp it is 4.7, 4.5 and 7.8 mV at typical, slow and fast (cm_range, CI run).

Untrimmed spread of 21.5 mV sigma
   Over 30 samples at typical the untrimmed VOUT spread with a sigma of 21.5 mV, so mean plus
   and minus three sigma (1.134 to 1.264 V) left the row's 1.152 to 1.248 V (dc, typical). Runs
   of twelve seeds with one model class at a time in its mismatch section (experiment) gave
   17.8 mV from the bipolars, 5.6 mV from the MOS devices and 0.7 mV from the resistors. The
   kit gives every npn13G2 instance an area error of 10 % sigma whatever its Nx, so a larger
   emitter does not help, and only more instances average the error. Q1, Q2 and Q3 are now 4,
   32 and 4 instances at the same currents, which lowers the error of VT*ln(8) by half. Q3's
   VBE falls by VT*ln(4) at the lower density, and R2 is longer by ln(4)/ln(8) of R1 to add that
   back as PTAT, so R2/R1 is 6.82 at code 16. The same twelve seeds went from 15.8 to 12.7 mV
   (experiment), and over the 30 samples the sigma is 12.1 mV, 1.155 to 1.227 V at three sigma
   (dc, typical, CI run).

Trimmed TC over mismatch of 63.6 ppm/C
   With the bipolars split, the 30 samples at typical gave a mean of 21.9 ppm/C and a sigma of
   13.9, so mean plus three sigma was 63.6 ppm/C against 60 (tc_trim, typical, 30 samples, an
   earlier CI run).
   The one-point trim cancels errors of PTAT shape, but a constant offset at the error
   amplifier's input reaches vbg times 1 + R2/R1 and turns into slope once the trim has removed
   it at 27 C. Runs with MOS mismatch alone gave an offset sigma of 0.75 mV at va - vb (dc,
   15 seeds, experiment). Four times the area of the input pair or of the loads left it
   unchanged, and four times the area of the folding sinks brought it to 0.46 mV (experiments),
   so the sinks set most of it. The
   attempts:

   #. Trim ratio and divider set for the whole macro, bipolars 1, 8 and 1: 57.7 ppm/C, met,
      but the untrimmed row missed (sigma 21.5 mV) (tc_trim and dc, typical, 30 samples).
   #. Bipolars 4, 32 and 4, which the untrimmed row needs: 63.6 ppm/C. R2/R1 rose from 6.15 to
      6.82, and with it the gain from the amplifier's offset to vbg.
   #. Folding sinks and their bias mirror nine times larger at the same W/L (9u/60u): offset
      sigma 0.39 mV (experiment), but the bandgap loop's margin fell from 72 to 30 degrees at
      typical (bg_loop, signoff sim), and 2.25 times the area still gave 54 degrees
      (experiment). Not kept.
   #. The sinks and their bias mirror degenerated by 0.1 V in rppd: offset sigma 0.52 mV at a
      margin of 67 degrees (experiments; 0.2 V gave 0.44 mV at 62 degrees, rhigh 0.42 mV at
      60). Kept, and the row reads 47.7 ppm/C, a mean of 18.7 and a sigma of 9.65 (tc_trim,
      typical, 30 samples, CI run).

Normal-mode window of 60 mV
   The lower edge of the followers' window (VGS1 + VDSAT2) lay 60 mV below V0 at typical. Wider
   follower sinks (6 um) lower VDSAT2, and the input cascode gate is now a diode plus a PTAT drop
   in rppd, so that the upper edge does not fall at 125 C. The margin was 150 mV at typical
   and 161 mV at fast (cm_range). At slow a run stopped on a divide error at the time. The
   bias of the followers was later changed again (see Follower cascodes in triode when hot).

Slew rate of 3.9 V/us at slow
   The force tail gave 55 uA at slow and its PMOS pair, with body effect, left the tail in
   triode at 1.6 V. With a 160 uA tail, the pair's bulk on its source and mirrors of 4 the
   slew rate is 12.1 V/us at slow (10 to 90 percent). Mirrors of 8 gave 25 V/us but a force-mode
   margin of 53.5 degrees at 19 MHz, the case of review item R-3.

Force-mode offset of 27 mV
   With 640 uA in the output branch, the 4 um load diode XMPX sat at 1.95 V of VSG and left XMPO
   in triode. XMPX, XMPO and the PMOS output cascode are now twice as wide, and force tracking
   was 2.3 mV at typical (cm_range, DC sweep, mirrors of 8).

Open-loop gain of 49 dB
   The buffer drives its own 600 kOhm divider, so its DC gain is about gm times 600 kOhm times
   the feedback factor. Row buffer_gain (75 dB) is a stretch row and stays open.

PCell library loads broke each other
   The first signoff run of the layout check's planted faults failed on a clean copy. Four copies
   loaded the kit's PCell library at once, and the library writes and deletes a file of a fixed
   name in the temporary folder, so one load removed another's file. The script now gives each
   load a temporary folder of its own.

Placement check inside the GDS build
   With the placement check in ``make layout``, the planted fault input_unit_dropped stopped the
   build, which signoff counts as no catch, and LVS no longer saw the fault. The check runs as
   ``make layout-check``, with its own planted faults, and input_unit_dropped still fails lvs.

Model bench stopped on a flat divider
   Once XCLO was sized on the extraction, the model bench on the copy with bias_mirror_length_typo
   stopped with "the divider's ratio fits no doublet", which signoff counts as no catch. The
   divider's ratio stayed within 0.1 percent of its DC value up to the crossover, and the fit of
   a doublet to those wiggles gave a negative time constant. A ratio within 0.5 percent of its DC
   value is now taken as a flat divider, and tests/test_model.py holds both sides of that line.
