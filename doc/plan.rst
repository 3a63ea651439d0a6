Plan changes
============

The first plan of misabref set out the blocks, ports and budgets that the landed macro is built
on. This file holds the sections of that plan that later work changed, with the figures that each
change rests on. Each change went to a design review before the circuit changed, and
doc/design_review.rst holds its findings.

Reference buffer input stage
----------------------------

The specification names a cascoded flipped-voltage-follower (FVF) input pair. In each follower
the input device's drain reaches the follower's high-impedance node through a cascode, so that
the node that closes the follower's loop sees the cascode's output resistance and the input
device's drain stays at a fixed level whatever that node does. The first netlists had that
cascode, and at ff and 125 C it sat in triode, so the landed buffer dropped it. This change puts
it back and makes room for it with a level shift inside each follower.

Present stage
~~~~~~~~~~~~~

Follower a takes bufin (inp), follower b the divider's tap. Both are built the same way, with
these devices in follower a:

.. list-table::
   :header-rows: 1

   * - Device
     - Connection (drain, gate, source)
     - Size (W/L, um)
     - Current at rest, typical
   * - XMIA, PMOS
     - da, ibg, avdd
     - 2/4
     - Ib = 2 uA, PTAT from the core
   * - XM1A, input
     - da, inp, sa
     - 20/2
     - Ib
   * - XM2A, sink
     - sa, da, avss
     - 8/4
     - Ib + i3b = 4 uA
   * - XM3B, cross-coupled
     - c3b, tap, sa
     - 20/2
     - i3b = Ib
   * - XMC3B, its cascode
     - y, vcni, c3b
     - 8/0.5
     - i3b

da drives XM2A, the output sink XMNO (32/4, mirror ratio 4) and the NMOS dynamic cascode's
capacitor Cbat (2 pF to vcn0). vcni is a replica stack of XMC3A at 2 uA on XM2A at half its
current, so XM3A's drain sits at da like XM1A's. In force mode Ib is switched off, vcni and da
are pulled to avss, and the PMOS force pair drives the output.

The table gives VGS, VDSAT and VDS - VDSAT (the margin) of the stack at the operating point of
the buffer_loop bench (schematic netlists, bias from the core), read at the three corners of
signoff and at the seven crossings of ``make crossings``. sa and da are node voltages.

.. list-table:: Present stage, VGS / VDSAT / margin (V, V, mV)
   :header-rows: 1

   * - Corner
     - XM1A
     - XM2B (least)
     - XM3A
     - XMC3A
     - sa
     - da
   * - typical (tt, 27 C, 3.3 V)
     - 0.711 / 0.122 / 330
     - 0.793 / 0.210 / 118
     - 0.714 / 0.123 / 351
     - 0.777 / 0.117 / 1631
     - 0.331
     - 0.783
   * - slow (ss, wcs, -40 C, 3.0 V)
     - 0.776 / 0.096 / 470
     - 0.845 / 0.171 / 94
     - 0.779 / 0.098 / 480
     - 0.882 / 0.093 / 1222
     - 0.269
     - 0.835
   * - fast (ff, bcs, 125 C, 3.6 V)
     - 0.622 / 0.161 / 151
     - 0.734 / 0.275 / 135
     - 0.625 / 0.162 / 183
     - 0.649 / 0.154 / 2065
     - 0.413
     - 0.725
   * - ss, 125 C, 3.0 V
     - 0.691 / 0.160 / 302
     - 0.820 / 0.273 / 71
     - 0.695 / 0.162 / 317
     - 0.803 / 0.153 / 1302
     - 0.348
     - 0.810
   * - ff, -40 C, 3.6 V
     - 0.702 / 0.097 / 309
     - 0.754 / 0.173 / 163
     - 0.705 / 0.098 / 337
     - 0.725 / 0.093 / 1998
     - 0.339
     - 0.745
   * - ff, 125 C, 3.0 V
     - 0.617 / 0.159 / 126
     - 0.716 / 0.266 / 154
     - 0.620 / 0.160 / 148
     - 0.649 / 0.152 / 1506
     - 0.422
     - 0.708
   * - sf, 27 C, 3.3 V
     - 0.729 / 0.122 / 373
     - 0.818 / 0.212 / 98
     - 0.732 / 0.123 / 393
     - 0.814 / 0.117 / 1634
     - 0.313
     - 0.808
   * - fs, 27 C, 3.3 V
     - 0.691 / 0.122 / 285
     - 0.766 / 0.209 / 139
     - 0.694 / 0.123 / 307
     - 0.739 / 0.117 / 1629
     - 0.350
     - 0.757
   * - ff, wcs, 27 C, 3.3 V
     - 0.669 / 0.120 / 223
     - 0.730 / 0.201 / 174
     - 0.672 / 0.121 / 247
     - 0.694 / 0.116 / 1753
     - 0.378
     - 0.721
   * - ss, bcs, 27 C, 3.3 V
     - 0.751 / 0.124 / 434
     - 0.856 / 0.220 / 63
     - 0.754 / 0.126 / 451
     - 0.860 / 0.118 / 1507
     - 0.287
     - 0.846

Headroom budget
~~~~~~~~~~~~~~~

With a cascode XMC1A between XM1A's drain (ca) and da, the stack from sa up needs

   da >= sa + VDSAT1 + VDSATc + 2 x 50 mV

for 50 mV of margin on both devices, where sa = inp - VGS1 is fixed by the input and da = VGS2 by
the sink's current. Both VGS fall with temperature, so sa rises and da falls, and the two meet at
ff and 125 C. At the fast corner the stack needs 0.413 + 0.161 + 0.154 + 0.100 = 0.828 V
against da = 0.725 V, and at ff, 125 C and 3.0 V 0.833 V against 0.708 V. No gate voltage of
the cascode closes a gap of 103 to 125 mV, which is what the first netlists met.

Level shift
~~~~~~~~~~~

The follower's high-impedance node is split in two. The cascode's drain and Ib now meet at a
node ha, and an NMOS source follower XMLA (gate ha, drain avdd, source da) with a current sink
XMLSA drives the sink's gate da. ha then sits a VGS of the follower above da:

   ha = VGS2 + VGSL,    ca = vcni - VGSc = VGS2

The cascodes of both the input devices (XMC1A/B) and the cross-coupled devices (XMC3A/B) take
vcni from the present replica stack, so XM1A's drain and XM3B's drain both sit at VGS2, as XM1A's
drain does today, and XM1A keeps its present margin. The cascode gets VGSL - VDSATc of margin.
XMNO and the NMOS cascode's Cbat stay on da, so the mirror ratio of 4 holds. The force-mode
pull-downs hold da and now also ha at avss, so the level shift is off and XM2A/B and XMNO are
held off.

.. list-table:: New devices, each follower
   :header-rows: 1

   * - Device
     - Connection (drain, gate, source)
     - Size (W/L, um)
     - Reason
   * - XMC1A, input cascode
     - ha, vcni, ca
     - 8/0.5
     - equal to XMC3A, so that ca and c3b sit at one level
   * - XMLA, level shift
     - avdd, ha, da
     - 4/1
     - VGSL of 0.76 to 0.95 V at 1.4 to 3 uA
   * - XMLSA, its sink
     - da, ibias, avss
     - 2/4
     - half of the 4 uA PTAT reference XMNB
   * - XMHUA, force pull-down
     - ha, force_hv, avss
     - 1/0.45
     - holds the level shift off in force mode
   * - XCLSA, cap_cmim
     - ha, da
     - 31.6 x 31.6 (1.5 pF)
     - the follower's own compensation, see below

An operating point of the changed buffer in the buffer_loop bench (experiment, schematic, the
same ten corners) gives these least margins:

.. list-table:: Changed stage, VGS / VDSAT / margin (V, V, mV)
   :header-rows: 1

   * - Corner
     - XM1A
     - XMC1A
     - XM2B
     - XMLA
     - XMLSA
     - ha
   * - typical
     - 0.711 / 0.122 / 336
     - 0.790 / 0.116 / 745
     - 0.793 / 0.210 / 118
     - 0.867 / 0.136 / 2380
     - 0.884 / 0.261 / 522
     - 1.651
   * - slow
     - 0.776 / 0.096 / 474
     - 0.886 / 0.092 / 851
     - 0.845 / 0.171 / 94
     - 0.948 / 0.107 / 2058
     - 0.916 / 0.211 / 623
     - 1.782
   * - fast
     - 0.622 / 0.161 / 158
     - 0.672 / 0.153 / 609
     - 0.734 / 0.275 / 135
     - 0.769 / 0.182 / 2691
     - 0.863 / 0.348 / 378
     - 1.494
   * - ss, 125 C, 3.0 V
     - 0.691 / 0.160 / 308
     - 0.810 / 0.153 / 733
     - 0.820 / 0.273 / 72
     - 0.892 / 0.182 / 2007
     - 0.949 / 0.345 / 464
     - 1.701
   * - ff, -40 C, 3.6 V
     - 0.702 / 0.097 / 315
     - 0.745 / 0.092 / 723
     - 0.754 / 0.172 / 163
     - 0.821 / 0.107 / 2748
     - 0.824 / 0.212 / 533
     - 1.566
   * - ff, 125 C, 3.0 V
     - 0.617 / 0.159 / 133
     - 0.662 / 0.152 / 601
     - 0.716 / 0.265 / 154
     - 0.760 / 0.179 / 2113
     - 0.840 / 0.335 / 373
     - 1.468
   * - sf, 27 C, 3.3 V
     - 0.729 / 0.122 / 379
     - 0.826 / 0.117 / 777
     - 0.817 / 0.212 / 98
     - 0.899 / 0.137 / 2354
     - 0.910 / 0.263 / 544
     - 1.707
   * - fs, 27 C, 3.3 V
     - 0.691 / 0.122 / 291
     - 0.753 / 0.116 / 712
     - 0.766 / 0.209 / 139
     - 0.834 / 0.136 / 2406
     - 0.857 / 0.259 / 498
     - 1.591
   * - ff, wcs, 27 C, 3.3 V
     - 0.669 / 0.120 / 229
     - 0.710 / 0.115 / 672
     - 0.729 / 0.201 / 174
     - 0.793 / 0.133 / 2446
     - 0.816 / 0.249 / 472
     - 1.514
   * - ss, bcs, 27 C, 3.3 V
     - 0.751 / 0.124 / 439
     - 0.869 / 0.118 / 818
     - 0.856 / 0.220 / 64
     - 0.941 / 0.141 / 2313
     - 0.953 / 0.276 / 570
     - 1.786

The current source XMIA keeps AVDD - ha of at least 1.2 V (slow, 3.0 V) against a VDSAT of 0.27
to 0.50 V (the larger figures hot), so buffer_saturation covers XMIA/B as well. The lower edge
of the input window, VGS1 + VDSAT2, does not move, so the sink XM2B stays the least margin of
the stack and the own row crossing_window (98.2 mV against 100 mV at ss with bcs passives) is
not changed by this plan.

The follower's own loop
~~~~~~~~~~~~~~~~~~~~~~~

Each follower is a feedback loop: ha drives da through the level shift, da sets XM2A's current,
and the current that XM2A draws from sa returns through XM1A and XMC1A into ha. Today the loop's
only node of note is da. It carries the gates of XMNO and XM2A (about 0.5 pF) and Cbat in series
with the small capacitance at vcn0, about 0.66 pF in all, and the drawn wiring adds about
0.1 pF. With the level shift, ha carries only tens of fF, and the loop's crossover would move
to about 50 MHz, past the level shift's own pole gm(XMLA) / C(da) of about 31 uS / 0.7 pF, near
7 MHz. Without compensation an experiment (schematic) gave 8.2 dB of peaking at typical.

A capacitor CLS across the level shift ties ha to da above the level shift's pole, so the loop
sees one dominant node again. The level shift's pole turns into a doublet, a pole at
(gm + gmb) / (C(da) + CLS) and a zero at (gm + gmb) / CLS. With CLS = 1.5 pF and gm + gmb of
34 to 42 uS these are about 2.4 to 3.0 MHz and 3.6 to 4.5 MHz, at and just above the buffer's
crossover of 1.8 to 2.9 MHz, so the NMOS half of the output path keeps more of its gain there
than it does today, and the buffer's phase margin falls. A larger CLS brings the doublet down
onto the crossover and costs more margin, while a smaller one lets the follower's loop peak.

The experiment below injects an AC current at ha and at hb with the output held so that the tap
sits at bufin and 77 mV either side of it, a kick's input step, and reads the peaking of da's
and db's response over its value at 1 kHz. The buffer's phase margin comes from buffer_loop on
the same netlist with the drawn wiring's largest loads (about 60 fF on ha and hb, 65 fF on da
and 80 fF on db) added as capacitors.

.. list-table:: CLS against the follower's peaking and the buffer's phase margin (experiment, schematic with wire loads)
   :header-rows: 1

   * - CLS (pF)
     - Peaking, typical (dB)
     - Peaking, ff, -40 C, 3.6 V (dB)
     - Phase margin, typical (deg)
     - Phase margin, fast (deg)
   * - 0.7
     - 1.72
     -
     - 71.0
     -
   * - 1.0
     - 0.95
     - 1.18
     - 68.8
     - 65.8
   * - 1.2
     -
     - 0.82
     -
     - 64.9
   * - 1.5
     - 0.28
     - 0.45
     - 67.1
     - 64.2

Without wire loads the buffer's margin at 1.5 pF is 70.2 degrees at typical and 67.7 at fast,
against 71.8 and 69.4 for today's stage, so the drawn wiring costs about 3 degrees more. The
kick's recovery weighs on the choice as well. With 1 pF the follower leaves lobes of about 1 %
of the kick's step in the output's recovery (a small kick, experiment, schematic), which the
model's two-pole loop does not carry, and a transistor kick that settles to 1 mV in 190 ns
against the model's 273 ns. 1.5 pF keeps the two within 10 %, 2 pF within 2 %, and 3.6 pF, where
the level shift's pole and zero cancel, slows the kick to 430 ns (model bench, typical,
extracted buffer). CLS is 1.5 pF, which keeps about 3 degrees of the buffer's margin at fast and
about 1.9 dB of the follower's. The row follower_peaking holds the peaking to 2.3 dB (about 45
degrees of the loop's own margin) at every corner, at rest and at both input steps, on the
buffer itself: the extracted netlist in both signoff configurations, and the schematic at the
crossings of ``make crossings``. The buffer's phase margin stays judged by buffer_pm at every
corner.

Cost
~~~~

* Current: the two sinks add 2 uA each, PTAT, so the macro's supply at typical rises from 66.8 to
  about 71 uA against 80 uA, and the margin of the budget falls from 13 to about 9 uA. At the
  fast corner the sinks carry 2.9 uA each.
* Noise and offset: da is set by the follower's loop (XM2A must carry Ib + i3b), so the level
  shift's noise and VGS mismatch move ha and not da. They reach the output only through the
  loop's finite gain. The cascodes' noise is degenerated by XM1A's output resistance. No change
  of the noise row (174.9 uVrms) or of tc_mismatch is expected beyond a few percent.
* Area: two 1.5 pF capacitors (32 x 32 um each) and eight small NMOS. The block grows by
  about 73 um in width.
* Speed: the follower settles faster than today's, whose Cbat and R_large tail sits on its
  integrating node, but its first 100 ns are slower, so the kick error 80 ns after a kick can
  grow by a few mV. The doublet's slow time constant is about 50 ns.
* CPU: one new bench (follower_loop) with three operating points at each corner in both
  configurations, about 1.5 CPU minutes a corner.

Rows
~~~~

* buffer_saturation and buffer_saturation_drawn cover XM1A/B, XMC1A/B, XM2A/B, XM3A/B, XMC3A/B,
  XMLA/B, XMLSA/B and XMIA/B, at least 50 mV at every corner by this plan (the rows' limit stays
  0 mV).
* follower_peaking and follower_peaking_drawn: at most 2.3 dB, each follower, at rest and at
  both input steps, every corner. The bench prints the tap's distance from bufin less the
  intended step beside it, and a row holds that to 5 mV, so a state without its step fails.
  The 1 kHz response, about 1/gm of the sink's share, is judged as well, so that a follower
  whose loop is open fails.
* kick prints the error 80 ns after each kick, the instant at which a SAR decides its first
  bits.
* ``make crossings`` runs buffer_loop, cm_range and follower_loop on the changed netlist, with
  ss MOS, bcs passives, 125 C and 3.0 V added to its crossings, where the input window's lower
  edge is lowest.
