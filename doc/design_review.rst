Design review
=============

The library is proved on one block, the chopped symmetrical OTA of "An ASIC
for the Measurement of Low Frequency Noise in MOS Transistors" (section II,
Fig. 3 with the switch matrix of Fig. 4 for one pair), in the form built for
NMOS DUTs. An NMOS input pair feeds two PMOS diode loads, each load drives a
1:4 copy, and an NMOS 1:1 mirror turns one copy around so that the output
carries four times the difference of the branch currents. Both output
branches are cascoded. The pair drains are swapped between phase 1 and
phase 2, the pair is off in phase 3, and the output current is steered to
``out1``, ``out2`` and ``vref`` in the three phases of a 1 kHz cycle. Every
binding row must hold from 1.1 to 1.5 V and from -40 to 125 C.

The first and second reviews below read an earlier plan with a PMOS input
pair, which a schematic study of both forms then replaced with the NMOS form
(PS1 in the plan's review). Their findings are kept as they were found.

At present the ``guard_ring``, ``diffpair``, ``mirror``, ``mim_array`` and
``chopper`` primitives are drawn (the mirror with its cascode row, gate input
and one-finger islands), every device of the OTA's schematic is mapped onto a
unit of a shipped variant, and ``signoff`` runs DRC and LVS on the variants
and their benches on the project's merged extraction. Its benches
measure the offset and gm of every pair variant, the copy ratio of every
mirror with the copy mismatch of the OTA's mirrors, the output resistance of
the OTA's cascoded copies, the capacitance of every MIM group and the
on-resistance, injected charge and phase delay of every switch bank
(``doc/prims.md``).
The guard-ring rule check runs on every built cell, and measures the rings
of a cell with no transistor on their own. The OTA exists as a schematic with
its static benches, its three-phase switch matrix and the chopping bench (the
last sections). Its layout and the planted faults of the specification do not
exist yet. A test that is not
built is named below together with its row in ``signoff/pending``, and it
covers nothing until it runs.

First review
------------

The design review of the plan found ten problems. Each was fixed in the plan
or kept with a written reason, and no requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Item
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - DR1
     - No fixed input common mode works at 1.1 V. The pair needs 0.74 to
       0.75 V of VSG at 1 uA at sf, -40 C and only 0.15 to 0.16 V at fs,
       125 C. The tail saturates only with the inputs at or below about 0.32 V
       at the first crossing, and the pair only at or above 0.43 V at the
       second (0.53 V with its bulk on its source). With the inputs at 0.3 V,
       Gm at fs, 125 C fell from 14.6 to 6.2 uS and the UGF to 1.97 MHz.
     - serious
     - The block makes its own ``vcm`` from a replica of one input device and
       the tail, at least 50 mV inside the window of every crossing. The
       pair's n-well stays on ``vdd``. If the PMOS pair cannot reach this, the
       paper's NMOS-DUT circuit is used instead.
     - The rows ``pair_margin`` and ``tail_margin`` (``op`` bench, the pair's
       and the tail's VDS minus VDSsat with the inputs at the block's own
       ``vcm``) and the gain and UGF rows, all at 45 crossings on the
       schematic: 154 mV on the pair and 57.6 mV on the tail at worst
       (Schematic of the NMOS form). The pair's n-well point no longer
       applies, since the pair is NMOS.
   * - DR2
     - The output balances near VDD - VSG4, which moves a long way, and a
       PMOS-only output switch opens there. With M4 at W/L 20 the balance is
       0.33 V at sf, -40 C, where a 4/0.35 PMOS switch measured 1.66 GOhm (a
       48 Hz pole with 2 pF) and a transmission gate 2 kOhm. At W/L 2 the
       balance falls to 0.15 V.
     - serious
     - Every signal-path switch is a transmission gate. M4 is sized so that
       VSG4 is at least 0.27 V at fs, 125 C and the balance stays 50 mV above
       the NMOS stack at sf, -40 C. Case 2 of the second review gives the M4
       numbers.
     - ``ac.vout_dc`` (0.451 to 0.597 V), the gain and the balance margins at
       all 45 crossings on the schematic. The output steer's on-resistance
       row ``steer_resistance`` holds 12.9 kOhm at worst (ss, -40 C, 1.1 V,
       with ``out`` at 0.55 V), and the chopping bench's rows hold the
       transmission gates of the drain swap, S3a, S3b, ``cm`` and ``short``
       at the 20 extreme crossings (Chopping matrix). Each bank has its own
       on-resistance rows in ``signoff/prims.toml`` at all 45 crossings on
       its extraction, with ss and sf at -40 C, 1.1 V among them. The steer
       reads 13.13 kOhm at worst (``ron_steer_mid``, ss, -40 C, 1.1 V), the
       drain swap 20.95 kOhm (ss, 27 C, 1.1 V) and ``cm`` and ``short``
       258.5 kOhm (sf, -40 C, 1.1 V, at 0.6 V), all within their limits in
       ``signoff run signoff/prims.toml -j 6`` at commit b54e20c (Chopper
       switch bank in ``doc/prims.md``).
   * - DR3
     - The pair drains float in phase 3. In a small tt deck with the pair off
       and its drain switches open, the 5 nA injection drove the M1a drain to
       -191 V (the gmin limit) and returned 0.5 pC to branch A at phase 1. With
       realistic node capacitance that is a step of 36 to 73 mV on ``out1``
       every cycle.
     - serious
     - S3a and S3b keep Ia and Ib flowing in phase 3 and hold each drain on
       its load. No node floats in any phase.
     - The chopping bench prints the lowest and highest voltage of the pair
       drains and of the M2c drain, and the row ``node_room`` holds them
       within -0.3 V and VDD + 0.3 V at the 20 extreme crossings (331 mV of
       room at worst). ``tests/chop_bench.test`` compares A1 with B i R 2/3
       through the load's pole (12.45 mV) and reruns the bench with gmin ten
       times larger, which must move A1 by less than 1 % (Chopping matrix).
       The S3 bank's row ``ron_s3`` holds at most 47 kOhm, so that two S3
       switches at 2 uA stay within the tail's room, and reads 20.95 kOhm at
       worst (ss, 27 C, 1.1 V) in the same run at commit b54e20c.
   * - DR4
     - The primitives as first listed cannot draw the OTA. The ``mirror`` units
       share gate and source, so there is no cascode row, and ``chopper`` drew
       only cross-coupled pairs, so there is no steering to three outputs, no
       pull-up and no single switch. Without cascodes the first run gave 46 to
       48 dB.
     - serious
     - ``mirror`` gets an optional cascode row (natives at L of 0.5 to 0.9 um,
       or pfet_01v8_lvt) with its own drains, and a no-diode mode. ``chopper``
       gets cross, steer and single modes with transmission gates.
     - LVS of every new variant on its own, and a check that the OTA's layout
       script places only library variants. The ``mirror`` has its cascode
       row and its gate input. The OTA's PMOS load with lvt cascodes, its
       NMOS 1:1 mirror with native cascodes and its tail (a gate input) pass
       DRC and LVS on their own. Five more cascode forms
       (``tests/cases/variants_cascode.tcl``) build with no Magic DRC error
       in ``tests/layout_build.test``, and they passed the kit's deck and
       LVS in one ``signoff run --only drc,lvs`` on a copy at commit
       44b8737, outside CI. The ``chopper`` draws cross, steer and single
       banks, and its six OTA banks pass DRC, LVS and the guard-ring rule
       check. Every device of the OTA's schematic maps onto a unit of a
       shipped variant (``tests/device_map.test``, Device map below). The
       OTA's layout is not built yet, listed as ``unbuilt:chopper_ota``. The cascoded PMOS and NMOS copies read at
       least 8.09 and 7.63 MOhm at the OTA's balance level over the 45
       crossings, with their units at the middle of the plan's cascode
       bias (0.23 and 0.21 V). With the PMOS units at the low end (0.17 V)
       the PMOS copy falls to 3.86 MOhm at fs, 125 C, 1.1 V. In parallel with
       the NMOS copy's least figure that gives 2.56 MOhm and 53.1 dB at
       B gm1 = 176 uS, under the 55 dB budget, so the OTA's PMOS cascode
       bias must not sit at its low end (``doc/prims.md``, Cascoded
       mirror characterisation).
   * - DR5
     - A mis-size of both 1:4 copies passes the gain row, and LVS too when one
       variant table feeds both views. With {1 3} in the table the gain stays
       where it was (B gm1 Rout, with Rout proportional to 1/B), the UGF falls
       only 25 % (4.1 to 3.1 MHz in the first run), and layout and schematic
       agree.
     - serious
     - The block schematic is drawn in xschem from the kit's device symbols
       with its own sizes, so block LVS compares two independent sources. A
       copy-ratio row (3.9 to 4.1) is added. The even mis-size stays a listed
       miss of the gain row.
     - A fault with the table patched to {1 3}, which must fail ``lvs`` and the
       copy-ratio row. At the primitive level ``signoff/prims.toml`` holds
       the copy ratio of the OTA's load mirror between 3.9 and 4.1 at every
       corner and crossing, and its fault ``load_mirror_1to3`` enters that
       mirror as 1:3 in the table. Layout and schematic then still agree,
       and the copy-ratio row must fail. The block's own fault, whose LVS
       compares the xschem schematic, is not built yet, listed as
       ``unbuilt:fault_extra_cases``.
   * - DR6
     - Whether a shorted switch is caught depends on which one. In an
       ideal-switch model of the rejection bench the nominal figure is 88 dB.
       A shorted ``out1`` switch gives 18.9 dB and is caught. A shorted drain
       switch S1a gives 82 dB and a shorted ``vref`` switch 93 dB, and neither
       is caught (the second is a ratio of two numbers near zero).
     - moderate
     - The planted fault shorts the ``out1`` switch. The S1a and ``vref``
       shorts are written as faults too and listed as misses if they escape.
       The bench fails when A1 is below 1 mV.
     - Fault runs of ``spec:rejection`` for all three shorts, with their
       figures recorded. On the schematic ``benches/studies/chop_shorts.tcl``
       straps each switch with a 0 V source: the ``out1`` strap gives
       19.3 dB, S1a 60.8 dB, and the ``vref`` strap leaves A1 at 1e-8 mV, so
       the bench prints no figure (Chopping matrix). The planted faults come
       with the layout, listed as ``unbuilt:fault_shorted_switch`` and
       ``unbuilt:fault_extra_cases``.
   * - DR7
     - The 9 mV offset budget does not close together with 50 degrees of phase
       margin if the loads sit in weak inversion. The loads and copies alone
       give 9.7 mV (3 sigma) with the first run's 5.8 um2 loads. Weak-inversion
       loads large enough for 2.2 mV sigma need about 30 um2 a unit, which puts
       0.59 pF on the diode node and a 5.5 MHz pole against a 4.5 MHz UGF
       (about 36 to 41 degrees).
     - serious
     - The loads work in strong inversion (gm ratio about 0.5, about 4 um2 a
       unit), each pair device is at least 70 um2, and the sqrt(2) of a pair's
       difference is written into the budget.
     - The offset row on the schematic (3 sigma within -8.21 and 7.56 mV),
       the Pelgrom table of ``tests/ota_offset.test`` and the phase-margin row
       at all 45 crossings (Schematic of the NMOS form). The PMOS input pair's own share is measured by the
       primitives' ``offset_p_w6_l1p5`` row (3 sigma about the mean is
       4.97 mV from 30 samples and 5.13 mV from 300, against 5.45 mV by
       Pelgrom, in ``doc/prims.md``). The loads' and the mirror's shares
       are held by the ``copy_mismatch_*`` rows of the same file (LP4
       below).
   * - DR8
     - The noise stretch target is below the thermal floor at the budgeted
       current. With a 2 uA tail gm1 is 16.2 uS at tt, which gives about
       60 nV/rtHz at 27 C and 79 nV/rtHz at 125 C before any 1/f noise.
     - moderate
     - No fix. The target gates nothing, so it stays, and the plan states the
       expected figure and that reaching the target needs more tail current.
     - ``noise.vn_1k_nv`` at the five corners on the schematic, 63.5 to
       98.9 nV/rtHz, with each group's share (Schematic of the NMOS form).
   * - DR9
     - The rejection bench's window and expected amplitude. The mirror
       injection leaves about 6.6 mV at 750 Hz, so a window that is not a
       whole number of 4 ms periods leaks it into A2. The DUT amplitude at
       250 Hz is about 12.6 mV rather than 13.3 mV because of the RC pole.
     - moderate
     - The Fourier window spans whole injection periods, and the recomputed
       expectation includes the RC response.
     - The short form reads two whole 4 ms periods after 2 ms of settling and
       prints A1, A2 and the recomputed 12.45 mV, and
       ``tests/chop_bench.test`` compares A1 at tt, 27 C, 1.2 V with it
       (Chopping matrix). The long form is listed as
       ``unbuilt:paper_reproduction``. The ideal RC of
       ``chop_offset_range.sp`` (second review, case 1) gives 12.60 mV for
       its own load.
   * - DR10
     - CI time is not measured yet. The lock implies about 360 ngspice runs
       (45 ac, 45 op, 5 noise, 180 offset, 20 rejection) and about 65 more
       under faults. At about 4 s of model loading each that is 24
       CPU-minutes, and the 60 rejection transients have not been timed.
     - moderate
     - ``signoff run -j`` with the core count. The first OTA issue times one
       rejection transient and the whole run on 2 cores.
     - CI wall time recorded in the closing note of every issue that adds
       runs. One rejection transient (10 ms) takes 4.4 s on one core, and the
       chop bench runs two. The whole ``signoff run
       signoff/chopper_ota.toml`` timings are in Chopping matrix.

Second review
-------------

A second review of the plan raised three more cases. For each one we ran the
shortest ngspice deck that shows it, using single devices or an ideal RC. The
decks are in ``benches/studies/`` and are not signed-off blocks, so ideal
elements are used freely. Every device size in them is a study size. None of
them is a size of the OTA, which is not designed yet.

Running the studies
~~~~~~~~~~~~~~~~~~~

Each deck runs from the repository root with ``PDK_ROOT`` pointing at the kit,
for example::

   ngspice -b benches/studies/m4_headroom.sp

No ``.spiceinit`` or wrapper is needed, because ngspice 45 expands
``$PDK_ROOT`` from the environment both in a ``.lib`` line and in the control
language. A netlist ``.lib`` line can name only one section, so the two decks
that visit several corners build a small circuit for each corner with
``circbyline`` and load the section from the control block. Note that
``circbyline`` lowercases its line, so the model path is passed in quotes to
keep ``sky130A`` intact. Every deck sets ``num_threads=1`` before its first
analysis (ngspice reads it at circuit setup) and a fixed ``rndseed``, although
none of them draws random numbers.

The runs below used ngspice 45 and the open_pdks 1.0.493 kit, with one thread
each. ``chop_offset_range.sp`` takes under a second, and the other two take
about 90 to 120 s each, most of it in loading the five lib sections.

Case 1: offset drives the chopped outputs out of range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Take a die at the 9 mV offset budget with the lowest budgeted UGF, 3 MHz into
2 pF, so Gm is 37.7 uS and the offset current is 0.34 uA. Each output receives
it one phase in three, into R = 1 MOhm and C = 220 pF to ``vref``, and an
offset caused by the pair moves the two outputs in opposite directions. The
budgeted output range is only 50 mV either side of the balance level. The case
says the outputs leave that range, that the NMOS stack of the low output
collapses at sf, -40 C, 1.1 V, and that the mirror tone then no longer
cancels. The rejection row uses matched devices and cannot see this.

``chop_offset_range.sp`` drives an ideal RC with the offset current in phase 1
and its negative in phase 2 of three equal phases at 1 kHz, with ``vref`` at
ground. It runs the plan's load and a scaled load with R = 100 kOhm and
C = 2.2 nF (the same pole). It also feeds both loads with the demodulated DUT
injection, four times a 5 nA peak for 1 MOhm and four times 50 nA for
100 kOhm, and reads the 250 Hz amplitude of ``out1`` - ``out2``. All levels are
read over the last 4 ms of a 20 ms transient.

Run: ``ngspice -b benches/studies/chop_offset_range.sp`` at commit e1018d6.

.. list-table::
   :header-rows: 1
   :widths: 46 27 27

   * - Printed figure (from ``vref``)
     - 1 MOhm, 220 pF
     - 100 kOhm, 2.2 nF
   * - highest ``out1`` (mV)
     - 267.5
     - 26.7
   * - lowest ``out1`` (mV)
     - 12.9
     - 1.3
   * - mean ``out1`` (mV)
     - 113.1
     - 11.3
   * - lowest ``out2`` (mV)
     - -267.3
     - -26.7
   * - DUT amplitude of ``out1`` - ``out2`` at 250 Hz (mV)
     - 12.60
     - 12.60
   * - highest ``out1`` with offset and DUT injection together (mV)
     - not printed
     - 41.4

The run also printed ``gm_us = 3.769911e+01`` and
``offset_current_ua = 3.392920e-01``.

The case holds for the plan. With the plan's load, such a die moves each
output up to 267 mV from ``vref``, more than five times the budgeted range.
The balance level at sf, -40 C, 1.1 V is 0.29 to 0.34 V for the M4 study sizes
of case 3, so the low output would reach 0.02 to 0.07 V. The collapse of the
NMOS stack and the loss of mirror-tone cancellation were not simulated,
because both need the OTA. With the scaled load the same die stays within
26.7 mV, or 41.4 mV together with the DUT injection, and the DUT amplitude is
unchanged at 12.60 mV.

Verdict: not built yet. The OTA must follow this rule. The rejection bench
loads each output with 100 kOhm and 2.2 nF to ``vref`` and injects 50 nA
across M1a and 200 nA across M2c, and the figure stays per unit current. A
project rejection row runs fixed-seed mismatch samples and fails when either
output leaves the balance level plus or minus 50 mV. The long form keeps the
paper's 1 MOhm and 2.2 nF ("An ASIC for the Measurement of Low Frequency Noise
in MOS Transistors", section III), because it runs matched devices at the
typical corner only. The NMOS form later raised the load current, and the
plan now loads each output with 33 kOhm and 6.8 nF and injects 150 nA and
600 nA. The pending row is ``chopper_ota:spec:rejection``.

Case 2: no size of M4 meets both headroom conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan sizes M4 so that VSG4 is at least 0.27 V at fs, 125 C and the balance
level (VDD - VSG4) stays 50 mV above the NMOS stack at the slow, cold crossing.
The case says that raising VSG4 to 0.27 V at fs, 125 C raises it to about
1.02 V at sf, -40 C, which leaves a balance near 0.08 V at 1.1 V, so no size
works and the M4 gates need a loop of their own.

``m4_headroom.sp`` sweeps VSG of one diode-connected pfet_01v8_lvt finger,
1 um wide, at L of 0.35, 0.5, 1, 2 and 4 um. It finds the current per finger
that gives exactly 0.27 V at fs, 125 C and reads VSG4 at the same current per
finger at every corner at -40 and 125 C. Because fingers in parallel copy one
finger exactly, the result holds for any total width, and the deck prints the
width that carries 4 uA and 8 uA of M4 current (four times a branch current of
1 to 2 uA, which is half of a 2 to 4 uA tail). It prints
``vsg4[corner,temperature,L]``, and the ``balance`` line that ``meas`` prints
before each of them is the balance level, 1.1 V - VSG4.

Run: ``ngspice -b benches/studies/m4_headroom.sp`` at commit e1018d6.

.. list-table::
   :header-rows: 1
   :widths: 14 17 17 17 17 18

   * - L (um)
     - width at 4 uA (um)
     - width at 8 uA (um)
     - VSG4 at fs, 125 C (V)
     - VSG4 at sf, -40 C (V)
     - balance at sf, -40 C, 1.1 V (V)
   * - 0.35
     - 1.03
     - 2.05
     - 0.270
     - 0.762
     - 0.338
   * - 0.5
     - 2.09
     - 4.17
     - 0.270
     - 0.787
     - 0.313
   * - 1
     - 5.78
     - 11.6
     - 0.270
     - 0.811
     - 0.289
   * - 2
     - 15.0
     - 30.1
     - 0.270
     - 0.814
     - 0.286
   * - 4
     - 32.1
     - 64.3
     - 0.270
     - 0.809
     - 0.291

The same run gives VSG4 at every corner for these sizes. Each cell is the range
over the five lengths.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - VSG4 at -40 C (V)
     - VSG4 at 125 C (V)
   * - tt
     - 0.615 to 0.674
     - 0.388 to 0.409
   * - ss
     - 0.717 to 0.762
     - 0.487 to 0.497
   * - ff
     - 0.514 to 0.587
     - 0.297 to 0.322
   * - sf
     - 0.762 to 0.814
     - 0.525 to 0.547
   * - fs
     - 0.470 to 0.533
     - 0.270 (set)

At the same size and current, sf gives the largest VSG4 at both temperatures,
larger than ss, and fs gives the smallest. So sf is the slow-PMOS corner of
these models, and fs the fast-PMOS one. The kit's sf parameter file agrees, as
it shifts the pfet_01v8_lvt threshold by -0.149 V, which raises its magnitude.

The case is wrong as stated. An M4 sized for exactly 0.27 V at fs, 125 C needs
0.76 to 0.81 V at sf, -40 C, not about 1.02 V, so the balance at 1.1 V is 0.29
to 0.34 V rather than 0.08 V. The shortest length gives the most headroom. For
one size VSG4 spans 0.49 to 0.54 V over the crossings, so the plan's "0.2 to
0.95 V for a fixed size" overstates the spread. After the 50 mV margin, 0.24 to
0.29 V remains for M2d and its native cascode. Whether both saturate there with
50 dB of gain at both crossings was not simulated, because the OTA is not
designed. That check is the plan's existing rule for M4 and is carried by the
DR2 benches (``ac.vout_dc`` and the gain at sf and fs, 1.1 V), not built yet.
The NMOS form replaced this question, and the schematic's balance and window
rows now hold the output stack to 50 mV at every crossing. No loop on the M4 gates is added.

Case 3: vref has no defined level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``vref`` is an input that sets the DC level of ``out1`` and ``out2`` while
chopping, and the block is budgeted to work only within 50 mV of its balance
level. The case says that the balance level moves by about 0.5 V over the
crossings at 1.1 V (about 0.33 V at sf, -40 C and 0.83 V at fs, 125 C), so no
fixed level or fraction of the supply suits every crossing, and no port
provides the balance level.

``vref_level.sp`` biases three diode-connected M4 study sizes at 4 uA and
records the balance level VDD - VSG4 at every corner, at -40, 27 and 125 C and
at 1.1 and 1.5 V (30 crossings). All three sizes give VSG4 of 0.273 to 0.274 V
at fs, 125 C. The deck prints ``balance[corner,temperature,supply,size]`` for
every crossing. It then finds the fixed ``vref`` and the fraction of VDD that
come closest to the balance level over all 30 crossings, and prints the worst
miss of each.

Run: ``ngspice -b benches/studies/vref_level.sp`` at commit e1018d6.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - M4 study size, W/L (um)
     - lowest balance at 1.1 V (V)
     - highest balance at 1.1 V (V)
     - spread at 1.1 V (mV)
     - best fixed ``vref`` (V)
     - its worst miss (mV)
     - best fraction of VDD
     - its worst miss (mV)
   * - 1/0.35
     - 0.336
     - 0.826
     - 490
     - 0.781
     - 445
     - 0.601
     - 325
   * - 10/1
     - 0.287
     - 0.827
     - 540
     - 0.757
     - 470
     - 0.583
     - 354
   * - 45/4
     - 0.289
     - 0.827
     - 538
     - 0.758
     - 469
     - 0.583
     - 352

In every case the lowest level is at sf, -40 C and the highest at fs, 125 C.
The case holds for the plan. Even at 1.1 V alone a fixed level misses some
crossing by half the spread, 245 to 270 mV, and a fraction of VDD misses by
325 to 354 mV over the full supply range. Both are several times the 50 mV
budget.

Verdict: not built yet. The OTA must follow this rule. ``vref`` becomes an
output of the block, made by a replica of the diode side of the output mirror,
so that it follows the balance level over process, temperature and supply. The
port table, the output range, the output switches and every chopping bench use
that level, and no bench sets a ``vref`` of its own. The plan later kept
``vref`` as an input at VDD/2, as in the paper, with an output window of
VDD/2 plus or minus 100 mV (SR3), and every static bench ties it there.

Summary of the second review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 16 46 30

   * - Case
     - Verdict
     - Rule for the OTA
     - Carried by
   * - 1
     - built
     - Rejection bench with 33 kOhm and 6.8 nF per output and injections of
       150 nA and 600 nA, for the NMOS form's larger Gm. The rejection holds at
       30 fixed-seed mismatch samples, and ``out`` outside the gaps, ``out1``
       and ``out2`` stay within VDD/2 plus or minus 100 mV at every sample.
     - the rows ``rejection_mismatch`` and ``output_excursion``, met
       (Chopping matrix)
   * - 2
     - wrong
     - None added. The plan's M4 rule stands, with 0.29 to 0.34 V of balance
       at sf, -40 C, 1.1 V for an M4 at 0.27 V at fs, 125 C.
     - the rows ``balance_margin`` and ``output_window``, met
   * - 3
     - replaced
     - ``vref`` is an input at VDD/2, as the paper's external reference, in
       every bench. The block keeps every output device 50 mV in saturation
       within VDD/2 plus or minus 100 mV.
     - the rows ``output_window`` and ``output_excursion``, met

Review of the landed primitives
-------------------------------

A review of what had landed found four defects. None of them needed a
change of the plan, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - LP1
     - The offset row of the chopped OTA had ``max`` alone, so signoff judged
       only the mean plus 3 sigma, and a die population with a negative mean
       could pass at -15 mV.
     - serious
     - The locked limits now bound the row on both sides (``min = -12``),
       and ``signoff/chopper_ota.limits.toml`` is copied from the lock by
       ``rsync``. Every sampled row of our own configuration has both
       ``min`` and ``max``.
     - ``signoff lock``. The OTA's offset bench is not built yet, listed as
       ``unbuilt:chopper_ota``.
   * - LP2
     - No check of ours saw a gap in a lone guard ring. The rule check passed
       a cell with no transistor whatever its rings looked like, and
       ``make rings`` sees one net with or without a gap.
     - moderate
     - In a cell with no transistor the rule check measures every ring on
       its own, and a cell with neither transistor nor ring (a MIM array)
       says so in its line.
     - ``tests/guard_ring_rule.test`` (a 5 nm gap of each type, closed rings,
       two unequal gaps in both orders, a tap strip and more), and the
       faults ``ring_gap_lone_p`` and ``ring_gap_lone_n`` in
       ``signoff/prims.toml``, which require the 1 um gap of
       ``ring_gap.patch`` on each lone ring.
   * - LP3
     - A ``ring_w`` of an odd number of 5 nm steps put the ring's contact
       strip off the grid. Magic's DRC stopped ``make layout`` on licon.1
       and mcon.1, and the GDS left behind had one side of the ring with no
       cuts, which still passed signoff's DRC, LVS and the rule check.
     - serious
     - The strip, and the tie of the dummy straps to the ring in the pair
       and the mirror, are snapped to the grid. A cell that fails Magic's
       DRC is not written, and its GDS from an earlier build is deleted.
     - ``tests/layout_build.test``: 0.485, 0.505, 0.525, 0.845 and 1.005 um
       on a lone ring, a pair and a mirror build with no DRC error, and a
       failing build, also through ``make layout``, leaves no GDS of the
       cell. Every shipped GDS is unchanged (KLayout XOR of every layer
       and label, before and after).
   * - LP4
     - The copy-ratio rows read exactly 4 and 1 at every crossing, because
       the bench samples no mismatch. The 3 sigma copy error of the OTA's
       PMOS load, 12 to 13 %, was bound by no row.
     - serious
     - Copy-mismatch rows for the OTA's PMOS 1:4 load and its NMOS 1:1
       mirror, plain and cascoded, 30 fixed-seed samples at tt, each limit
       the Pelgrom 3 sigma plus 30 % (``doc/prims.md``, Mismatch of the
       copy).
     - The rows ``copy_mismatch_*`` in ``signoff/prims.toml``, the sampled
       sigma of the load against Pelgrom in ``tests/copy_mismatch.test``,
       and the sense of the percent figure in ``tests/benches.test``.

Review of main at 9fd214f
-------------------------

A second review of the landed work found three more gaps, in what the
pending list holds and in what our checks see. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - LP5
     - The stretch row ``input_noise_1k`` is missed on the schematic (62.9
       to 98.2 nV/rtHz over the five corners, at most 50), but only a note
       of signoff's output said so, and ``signoff/pending`` did not name
       it. signoff takes a pending row under a stretch row as stale and
       fails the run, unless the reason starts with ``tool:``.
     - moderate
     - The row ``chopper_ota:spec:input_noise_1k`` stands in the list with
       a ``tool:`` reason, its figures at tt and ss and each group's share.
       ``checks/pending_stretch.tcl`` runs after every sign-off run in
       ``make signoff`` and fails when a missed stretch row has no pending
       row, or a row that does not quote the run's worst figure and where
       it fell. The modulator's unmeasured stretch row is listed as
       ``sdm1:spec:sqnr``.
     - ``tests/pending_stretch.test`` (a row listed, unlisted, with its
       figure moved by one digit or at another corner, two missed rows
       each listed alone and both, a stale row, a garbled, partial or
       missing report and a missing list).
   * - LP6
     - A lone ring with a gap across a corner (0.15 um both ways) failed
       but read a widest gap over 5 um. Sizing a ring up and back down
       never bridges such a gap, because it opens onto the outside as soon
       as the bridge shrinks. A transistor's ring had the same blind spot.
     - minor
     - The ring's outline is filled before it is sized back down, so a gap
       across a corner reads the larger of its x and y offsets. Gaps in a
       side read as before.
     - ``tests/guard_ring_rule.test``: lone rings with corner gaps of 0.15
       um (p+ and n+) and of 0.15 and 0.3 um in both orders, and an NMOS
       with a 0.2 um corner gap. Every built cell still passes
       ``make ring-rule``.
   * - LP7
     - A draw of 12 small drawing faults (seed 20261224) left four that
       change the GDS and pass the layout build, DRC, LVS and the rule
       check: a longer via reach in the mirror, a 0.135 um gate endcap, a
       0.22 um well enclosure and a 0.085 um local interconnect extension.
       The well change moves the outline of every n-well cell, on which a
       block's floor plan relies.
     - moderate
     - The outline of every cell is a committed table,
       ``prims/outlines.txt``, which signoff's ``rebuilt`` check compares
       with the one just built. The other three stay inside the outline and
       are listed as ``miss:mutation-draw-20261224``.
     - The fault ``well_enclosure`` in ``signoff/prims.toml``, which must
       fail ``rebuilt``, and ``tests/outlines.test`` against sizes by hand.

Review of main at 7b01f70
-------------------------

A review of main at 7b01f70 drew random legal parameter sets for the
generators and timed the sign-off on signoff's own extraction. It found
one-finger gates that the generators accept and cannot draw, and it led to
the merged extraction (ER5 and ER6 of the plan's review). No limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - LP8
     - A one-finger device put its gate contact at the gate's left edge plus
       L/2, half a grid step off when L is an odd number of 5 nm steps.
       Three legal sets of a draw (seed 20261226) stopped the build on
       Magic's DRC: a one-finger pair at 7.675/3.315 um (via.1a, met2.5), a
       PMOS single with 0.515 and 0.615 um inverters (licon.1, mcon.1) and a
       three-way steer with 0.55 and 0.445 um inverters (li.5).
     - moderate
     - Every gate run's contact centre comes from one helper,
       ``prims::gate_centre``, which snaps it to the grid as the dummy
       straps already were. No shipped cell's GDS changed (KLayout's
       LayoutDiff of all 39 cells before and after).
     - ``tests/layout_build.test`` builds the three sets and one-finger
       pairs, mirrors and switches at 0.355, 0.415, 0.505, 0.895, 0.905 and
       1.085 um (``tests/cases/variants_one_finger.tcl``) and requires
       signoff's DRC and LVS to pass on all 14 cells.
   * - ER5
     - A merged device carried one finger's junction values times N, and
       Magic's ``ext2spice merge`` writes ``M=N`` without ``mult``, which
       gives sqrt(N) times the offset of the fingers.
     - moderate
     - ``make extract`` writes each merged device with ``m=N mult=N`` and
       the group's junction sums divided by N (``doc/prims.md``, Merged
       extraction).
     - ``tests/merged_extraction.test`` compares junction area and
       perimeter and capacitance per net with signoff's per-finger
       extraction on every variant that the OTA places, and fails the
       planted merges ``merge_first_finger.patch`` and
       ``merge_no_mult.patch``. ``tests/extraction_sim.test`` compares DC
       currents and the sigma of 100 mismatch samples of the pair and the
       cascoded load, and fails the merge without ``mult`` on sigma (3.46
       against 0.86 mV).
   * - ER6
     - Rows that read device operating points could not run on an
       extraction whose devices are numbered.
     - serious
     - Each merged device takes the name of the schematic device whose
       model, nets, L and finger W it matches, and a device that matches
       none keeps a plain number.
     - ``tests/merged_extraction.test`` requires every named device to
       match its namesake in model, nets, L and total W, and fails a device
       named after the other side of the pair and a matching device left
       with a number. The OTA's four rows on its extraction are not built
       yet, listed as ``unbuilt:chopper_ota``.

Schematic of the NMOS form
--------------------------

The OTA is drawn at schematic level in ``xschem/chopper_ota.sch`` from the
kit's device symbols, and every size is entered there. The input pair works
in weak inversion at about 2 uA a side. Each PMOS diode load drives a 1:4 copy
in a wide-swing cascode, the inner copy M2c turns around in the NMOS 1:1
mirror, and M2d sources into ``out``. The switch matrix is described under
Chopping matrix below. The static benches hold ``phi1`` high and ``phi2``,
``phi3``, ``cm`` and ``short`` low, with the whole matrix in the netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Device
     - W/L (um)
     - Note
   * - M1a, M1b
     - 80/1, 16 fingers
     - ``inn`` drives M1a and is the inverting input
   * - tail
     - 4 units of 0.42/0.35
     - gate on ``vcm``
   * - M2a, M2b and the copies M2c, M2d
     - 9.6/1.5 a unit, 4 units a copy
     - 14.4 um2 a unit, for the output window at 125 C
   * - cascodes of M2c, M2d
     - 16/1 a unit
     - gate ``vcp``
   * - cascodes of M2a, M2b
     - 32/0.5, 8 fingers
     - gate ``vcpd``, the diode side's own bias
   * - M4a, M4b
     - 18/3
     - native cascodes 20/0.9 on ``vcn``
   * - ``vcm`` replica
     - 40/1 over 0.42/0.35
     - 1 uA, both gates on ``vcm``
   * - ``vcg`` leg
     - 80/1 over two units of 0.42/0.35, fed by two PMOS 2.1/4 copies
     - 2 uA, one input device over half the tail, at the level of ``vcm``
   * - reference
     - 0.42/0.35 diode and three sinks, PMOS 2.1/4 diode and two copies
     - the PMOS copies at L = 4 um keep the supply current within 23 to 33 uA
   * - ``vcp`` stack
     - 0.65/1.5 in triode under 8/1
     - sets the copies' VSD, 0.17 to 0.26 V
   * - ``vcpd`` servo
     - replica 4.8/1.5 under 16/0.5 at 1 uA, NMOS pair 0.42/8 with a PMOS 1/1
       mirror on a 1 uA tail
     - holds the replica's inner node on ``vcp_top``, the copies' triode
       node
   * - ``vcn`` stack
     - two natives 0.42/0.9 in series, gates joined
     - 1 uA
   * - compensation
     - 40 units of cap_mim_m3_1, 6.5 by 6.5
     - 3.54 pF from ``out`` to ``vss``
   * - switches
     - see Chopping matrix
     - 

Run: ``signoff run signoff/chopper_ota.toml -j 6`` at commit ffdcf92, all on
the schematic, 45 crossings a row (five corners, -40, 27 and 125 C, 1.1, 1.2
and 1.5 V), the offset with 30 samples at tt and six crossings.

.. list-table::
   :header-rows: 1
   :widths: 24 16 20 40

   * - Row
     - Limit (budget)
     - Range
     - Worst crossing
   * - ``ac.gain_db``
     - 50 dB (55)
     - 58.0 to 63.8 dB
     - ff, 125 C, 1.1 V
   * - ``ac.ugf_mhz``
     - 2 MHz (3)
     - 3.17 to 6.46 MHz
     - fs, 125 C, 1.1 V
   * - ``ac.pm_deg``
     - own, 50 degrees
     - 53.7 to 62.6 degrees
     - ff, -40 C, 1.5 V
   * - ``step.overshoot_pct``
     - own, 20 %
     - 4.3 to 12.1 %
     - ff, -40 C, 1.5 V (4.3 % at ss, -40 C, 1.1 V)
   * - ``op.idd_ua``
     - 70 uA (35)
     - 23.4 to 32.5 uA
     - ff, 125 C, 1.5 V
   * - ``offset.vos_mv``
     - -12 to 12 mV (9)
     - -5.74 to 6.81 mV
     - tt, 125 C, 1.1 V (sigma 1.88 to 2.09 mV, mean 0.46 to 0.54 mV)
   * - ``op.copy_ratio``
     - own, 3.9 to 4.1
     - 3.950 to 4.074
     - tt, -40 C, 1.1 V (low) and fs, 125 C, 1.5 V (high)
   * - ``op.pair_margin_mv``
     - own, 50 mV
     - 152 to 948 mV
     - sf, -40 C, 1.1 V
   * - ``op.margin_tail_mv``
     - own, 50 mV
     - 57.6 to 120 mV
     - sf, 27 C, 1.1 V
   * - ``ac.balance_margin_mv``
     - own, 50 mV
     - 68.9 to 116 mV
     - sf, -40 C, 1.1 V, with ``ac.vout_dc`` from 0.451 to 0.597 V
   * - ``window.window_margin_mv``
     - own, 50 mV
     - 51.2 to 91.0 mV
     - sf, -40 C, 1.1 V
   * - ``noise.vn_1k_nv``
     - 50 nV/rtHz, stretch
     - 62.9 to 98.2 nV/rtHz
     - ss; 77.5 at tt, 27 C

The phase margin is read on the loop through ``inn`` alone, because the offset
buffer and the modulator close their loops there, and the two branches reach
``out`` through one mirror and through two. The window bench forces ``out`` to
VDD/2 - 100 mV and VDD/2 + 100 mV, and at each level sweeps the differential
input until the block sources and then sinks 3 uA, so every level sees both
senses of the current.

Findings of the plan study and its review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - PS1
     - The PMOS-input form cannot hold its output stack in saturation at fast
       PMOS and 125 C, where the output balances only VSG4 below VDD.
     - serious
     - The block takes the paper's NMOS-DUT form, whose output balances at
       the NMOS mirror's gate voltage.
     - The gain, UGF and supply rows and the balance and window margins at
       all 45 crossings on the schematic (run above).
   * - PS2
     - The NMOS form needs compensation, and the diode-side PMOS cascode left
       saturation at ff and fs, 125 C.
     - serious
     - 3.54 pF of MIM on ``out``, and ``vcpd``, a bias of the diode-side
       cascodes' own. At fs, 125 C the diode has only 0.26 V of VSG, while
       its copies sit at 0.27 to 0.28 V of VSD and the cascode needs about
       0.1 V of VDSsat (an operating-point print of the schematic in a deck
       outside the project), so that cascode cannot saturate there whatever
       its bias. A servo holds a replica of the diode branch on the copies'
       triode node, and where that cannot be reached it turns the diode-side
       cascodes fully on.
     - ``ac.pm_deg``, ``step.overshoot_pct`` and ``op.copy_ratio`` at all
       45 crossings (Copy ratio, below).
   * - RV1
     - A transmission gate between the amplifier and its load put a pole
       below the UGF.
     - serious
     - ``out`` is a port, and the static benches load it directly with 2 pF,
       with all switches in the netlist.
     - ``tests/ota_gain.test``: at tt, 27 C, 1.2 V the gain is 61.0 dB
       against 61.5 dB from B gm1 Rout (gm1 = 51.2 uS, B = 3.96,
       Rout = 5.86 MOhm). The UGF is 4.58 MHz against 5.83 MHz from
       B gm1 / (2 pi C) with C = 2 pF + 3.54 pF, 21.5 % short against a 15 %
       tolerance, which is the listed miss ``miss:ota-ugf-hand``. The output
       steer puts 0.64 pF more on ``out`` (6.18 pF in a second simulation).
       With that capacitance the hand value is 5.23 MHz (-12.3 %), the rest
       being the small-signal copy short of B and the roll-off of the
       transconductance by the UGF. Before the steer was resized the same
       comparison read -14.5 % with 0.17 pF of parasitics.
   * - RV2
     - The injection nodes were not reachable under a layout fault.
     - serious
     - ``inj_pair``, ``inj_mirror`` and ``tail`` are ports of the schematic.
       The chopping bench prints no rejection when A1 or either injection's
       tone at ``out1`` is below 1 mV.
     - ``tests/chop_bench.test`` puts each gated amplitude 3 % under and over
       1 mV and moves the mirror source onto a node of its own, which prints
       no rejection. The test that removes a label from the layout comes with
       the planted faults (``unbuilt:fault_extra_cases``).
   * - RV3
     - The output window was checked with no output current.
     - moderate
     - The window bench carries 3 uA either way at both edges. The loads are
       9.6/1.5 a unit (14.4 um2) so that M2d keeps its margin at 125 C,
       and the natives are 20/0.9 for M4b at -40 C.
     - ``window.window_margin_mv`` at all 45 crossings, 51.2 mV at worst.
       The bench prints no figure unless ``out`` carried the forced current
       in all four cases, and ``tests/ota_benches.test`` checks its
       least-margin pick in two case orders and the sense of its currents.
       A sizing deck outside the project, with 6.4/1.5 loads and 16/0.9
       natives, read 35.9 mV on M2d at ff and fs, 125 C, 1.1 V.
   * - RV4
     - The balance level lies outside VDD/2 plus or minus 100 mV at 1.5 V.
     - moderate
     - The window applies to the chopping mode. At the balance level every
       output device keeps its own 50 mV.
     - ``ac.balance_margin_mv`` and ``ac.vout_dc`` at all 45 crossings.
   * - RV5
     - The noise note blamed the tail current.
     - moderate
     - The row stays a stretch row. Gate area in the loads and the mirror is
       the lever.
     - ``noise.vn_1k_nv`` at the five corners, with each group's share.

With both margin rows met the second review's case 2 is closed: the output
stack keeps 50 mV at the balance level and in the window at every crossing.

Copy ratio
~~~~~~~~~~

The copy-ratio row (``op.copy_ratio``, M2d over M2b, 3.9 to 4.1) first
missed at both ends with a plain replica bias on the diode-side cascodes,
3.896 at sf, -40 C, 1.1 V and 4.127 at fs, 125 C, 1.5 V. At fast PMOS and
125 C the diode-side cascode runs in triode, needs more VSG, and lifts the
diode's drain, so the diode sat at less VSD than its copies (0.23 against
0.27 V in the deck of PS2). At -40 C the same cascode has 0.57 V across it,
far more than its diode-connected replica, and the diode sat at 0.20 V
against 0.17 V on its copies. In the PMOS units about 10 mV of VSD moves the
copy by 1 %. Each attempt below ran on all 45 crossings of the op bench with
``signoff sim`` on a changed copy of the netlist:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Diode-side cascode and its bias
     - Copy ratio
     - Side effect
   * - 64/1, replica 24/1 on the copies' triode node
     - 3.896 to 4.127
     -
   * - 64/1, replica 32/1 (equal density)
     - 3.908 to 4.133
     -
   * - 128/1, replica 48/1
     - 3.878 to 4.111
     -
   * - 96/1.5, replica 36/1.5
     - 3.900 to 4.124
     -
   * - 64/2, replica 24/2
     - 3.936 to 4.145
     - phase margin 45.5 degrees at fs, 125 C, 1.5 V
   * - 96/2, replica 36/2
     - 3.922 to 4.131
     - phase margin 42.5 degrees
   * - 64/1, replica 24/1, triode replicas 0.75/1.5
     - 3.883 to 4.105
     - window margin 44.7 mV
   * - 64/1, servo with an NMOS pair 4/1
     - up to 5.10 at sf, -40 C
     - the servo's output cannot reach the 0.23 V that a 1 um cascode needs
       there
   * - 64/0.5, servo with an NMOS pair 0.42/8
     - 3.947 to 4.070
     - phase margin 49.2 degrees at fs, 125 C, 1.5 V
   * - 64/0.35, the same servo
     - 3.893 to 4.068
     -
   * - 32/0.5, the same servo (the schematic)
     - 3.950 to 4.074
     - phase margin 53.7 degrees at worst

A plain replica cannot follow both ends, because a wider cascode helps the hot
end and hurts the cold one, and a longer one lowers the pole at the diode's
inner node. The servo compares a replica of the diode branch (4.8/1.5 under
16/0.5 at 1 uA) with ``vcp_top`` and drives ``vcpd``. Where VSG2 is too small
to reach the copies' VSD it drives ``vcpd`` to its floor and the diode-side
cascodes go fully on, which brings the diode's VSD to VSG2. The short 0.5 um
cascode keeps the needed ``vcpd`` above the servo's floor at slow PMOS and
-40 C, and the narrower 32 um one gave back the phase margin that the 64 um
one lost. The servo and its replica take seven devices where the plain replica
took two, and 1 uA more.

Offset and noise against hand values
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tests/ota_offset.test`` builds a Pelgrom table at tt, 27 C, 1.2 V from the
operating point, with each device's A_VT over the root of its gate area,
referred to the input by its gm over the pair's (the copies and the mirror
through B). Each pair device is its own entry, which gives the sqrt(2) of a
pair. The pair gives 0.61 mV a device, the loads 1.34 mV, the copies
0.65 mV and the mirror 0.44 mV, 2.36 mV in all. Thirty instances in one tt_mm
deck (seed 1) give a sigma of 1.98 mV, 16 % below the table and inside its
35 % tolerance. The table runs high, because a threshold shift of
pfet_01v8_lvt moves its current as only 0.88 of a gate shift in these
models. Signoff's own samples give 1.88 to 2.09 mV at the six crossings.

``tests/ota_noise.test`` compares the white floor at 100 kHz, tt, 27 C, with
the thermal noise of the pair, the loads, the copies and the mirror by hand.
The bench gives 36.0 nV/rtHz against 28.0 by hand, 28 % high, and the test
is a listed miss (``miss:ota-noise-hand``). The kit's nfet_01v8_lvt gives
1.65 times 2qId on a single 80/1 device in weak inversion and 2.5 times
4kT(2/3)gm on the 18/3 mirror device, which accounts for the gap. At 1 kHz,
77.5 nV/rtHz at tt, 27 C is 38 % the loads, 27 % the mirror, 26 % the pair
and 10 % the copies in power, and 80 % of it is 1/f noise. The bench feeds
``inp`` from ``vcm`` through a 1 s RC, because ``vcm`` itself carries about
860 nV/rtHz at 1 kHz from the reference devices. That matters wherever
``vcm`` or ``vcg`` drives the gates.

Chopping matrix
~~~~~~~~~~~~~~~

In phase 1 M1a feeds branch A through S1a and M1b feeds branch B through
S1b, and ``out`` is steered to ``out1``. In phase 2 S2a and S2b swap the
drains and ``out`` goes to ``out2``. In phase 3 two NMOS switches pull the
gates to ``vss``, so the pair is off, and ``out`` goes to ``vref``. S3a and
S3b then put each pair drain on its own load and on the tail, so the tail
current keeps both branches and both copies running and no node floats.
When ``cm`` is high the gates sit on ``vcg``, a leg of its own at the level of
``vcm``, and ``short`` joins ``inp`` to ``inn``. Every bank has its own
inverter for each phase it uses.

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Bank
     - Devices (W/L in um)
     - Node
   * - drain swap S1a, S1b, S2a, S2b
     - transmission gates, NMOS 4/0.35 with PMOS 4/0.35
     - pair drains, 0.03 to 1.38 V over the record
   * - S3a, S3b
     - two transmission gates 4/0.35 each, drain to load and drain to tail
     - branch nodes in phase 3
   * - phase-3 pull-down
     - NMOS 1/0.35 on each gate
     - gates to ``vss``
   * - ``cm``, ``short``
     - transmission gates 4/0.35
     - gates at ``vcg``
   * - output steer
     - transmission gates 80/0.35 NMOS and 120/0.35 PMOS, 20 and 30 fingers
     - ``out``, within VDD/2 plus or minus 100 mV
   * - inverters
     - PMOS 1/1 with NMOS 0.42/0.35, and PMOS 4/1 with NMOS 2/0.35 for the
       steer
     - rails

The bench (``xschem/tb_chop.sch``) runs three equal phases of a 1 ms cycle
with gaps of 20 ns and edges of 2 ns. ``cm`` falls as phase 2 ends and rises
10 ns after phase 3 has fallen, so it is never high with the pull-down.
``short`` stays high. Each output has 33 kOhm in parallel with 6.8 nF to
``vref`` = VDD/2. The first transient injects 150 nA peak at 250 Hz across
M1a (``inj_pair`` to ``tail``), the second 600 nA across M2c (``inj_mirror``
to ``vdd``). Each records 8 ms after 2 ms of settling. The amplitudes are
read at 250 Hz from the linearised record over exactly two injection periods
(eight chopping cycles). The extremes are read on the simulator's own time
points, and those of ``out`` are read both with and without the gaps. No
rejection is printed when A1 or either run's tone at ``out1`` is below 1 mV.

Sizing changes made by the bench, each found with ``signoff sim`` on a
changed copy of the netlist:

- With a ``vcg`` leg of 1 uA (40/1 over one tail unit) the gates took about
  0.3 us to return at phase 1, the pair stayed off, the loads rose and M2c
  turned off, so the 600 nA source pulled ``inj_mirror`` to -0.32 V at ss,
  -40 C, 1.1 V. At 2 uA (80/1 over two units) its lowest point is 0.55 V.
  ``vcg`` still dips 378 to 502 mV when the gates return.
- The inverters first used pfet_01v8_lvt at L = 0.35 um. With its gate on
  ``vdd`` such a device leaks 1.33 uA per um at fs, 125 C, 1.5 V (0.36 at
  L = 0.5 um and 0.054 at L = 1 um in a deck outside the project), and the
  supply row reached 36.2 uA. With L = 1 um it is 32.45 uA at worst.
- The plan study's steer of 64/0.35 and 96/0.35 read 16.1 kOhm at ss,
  -40 C, 1.1 V with ``out`` at 0.55 V, over the 14 kOhm of BL1. At 80/0.35
  and 120/0.35 it reads 12.9 kOhm. Both ends of the window read less, so the
  window bench sweeps ``out`` over nine levels.
- The larger steer puts 0.64 pF on ``out``, and the UGF fell to 3.02 MHz at
  fs, 125 C, 1.1 V. The compensation went from 44 to 40 units, which gives
  3.17 MHz and keeps the phase margin at 53.7 degrees (38 units gave 52.9).

Run: ``signoff run signoff/chopper_ota.toml -j 6`` at commit ffdcf92, on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 26 14 22 38

   * - Row
     - Limit
     - Range
     - Worst
   * - ``chop.rejection_db``, 20 crossings
     - 30 dB
     - 86.4 to 91.3 dB
     - fs, 125 C, 1.1 V
   * - ``chop.rejection_db``, 30 samples at tt
     - own, 30 dB
     - 59.5 to 99.8 dB
     - sample 16 (A2 = 0.040 mV)
   * - ``chop.excursion_mv``, 30 samples at tt
     - own, 100 mV
     - 19.7 to 48.9 mV
     - sample 26 (20 crossings without mismatch: 18.6 to 34.9 mV)
   * - ``chop.vcm_step_mv``, 20 crossings
     - own, 10 mV
     - 1.94 to 5.67 mV
     - ff, 125 C, 1.5 V
   * - ``chop.node_room_mv``, 20 crossings
     - own, 0 mV
     - 331 to 422 mV
     - sf, -40 C, 1.1 V (``inj_pair`` at 0.031 V in a gap)
   * - ``window.steer_kohm``, 45 crossings
     - own, 14 kOhm
     - 0.080 to 12.9 kOhm
     - ss, -40 C, 1.1 V at 0.55 V

Over the 20 crossings A1 reads 10.28 to 11.98 mV, A2 1.3 to 2.1 uV, the pair
run's tone at ``out1`` 5.23 to 5.99 mV and the mirror run's 5.94 to
6.06 mV. ``out`` reads 0.518 to 0.776 V with the gaps and from 0.521 V
without them. M2c's drain stays within 0.55 and 1.42 V. Over the samples A1
reads 9.42 to 12.95 mV, and ``out`` outside the gaps 0.562 to 0.650 V.

A1 against the hand value. B i R times 2/3 through the load's pole at 250 Hz
is 12.45 mV. At tt, 27 C, 1.2 V the bench reads 11.63 mV (-6.6 %), and
``tests/chop_bench.test`` allows 15 %. In a DC deck outside the project at
tt, -40 C, 1.1 V, with ``out1`` held at VDD/2, 150 nA across M1a moved the
output current by 3.83 times its value and 600 nA across M2c by 0.964 times,
so the small-signal copy and the NMOS mirror account for most of the gap. At
fs, 125 C, 1.1 V A1 is 10.28 mV, because the diode-side cascode runs in
triode there (PS2) and the diode's own output conductance lowers the
small-signal copy to 3.53 in the same deck. The rejection is a ratio, and it
does not move with B.

The gmin check reran the bench at tt, 27 C, 1.2 V with gmin at 1e-11: A1
moved from 11.6315 to 11.6314 mV (``tests/chop_bench.test``).

Shorted switches (DR6), ``tclsh benches/studies/chop_shorts.tcl`` at commit
ffdcf92, tt, 27 C, 1.2 V, each switch strapped by a 0 V source:

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 32

   * - Strap
     - A1 (mV)
     - A2 (mV)
     - Rejection
     - Reading
   * - none
     - 11.63
     - 0.0019
     - 88.0 dB
     -
   * - ``out1`` switch
     - 4.09
     - 1.77
     - 19.3 dB
     - fails the row
   * - S1a
     - 5.80
     - 0.021
     - 60.8 dB
     - passes, a miss of the rejection row to be listed with the faults
   * - ``vref`` switch
     - 1e-8
     - 1e-8
     - none
     - no figure, because A1 is below 1 mV

With S1a strapped the two loads are joined in phase 2, so A1 halves and the
rejection still holds. With ``out`` strapped to ``vref`` the output current
never reaches the loads.

Times. One rejection transient of 10 ms takes 4.4 s on one core at tt, and
the bench runs two. The sign-off run above took 260 s with six jobs on an
eight-core machine. Its 50 chop runs (20 crossings and 30 samples, which the
two mismatch rows share) take about 10 s each.

Device map
~~~~~~~~~~

The layout will place library variants only, so every device of the
schematic is mapped onto a unit of a shipped variant
(``blocks/chopper_ota/devices.tcl``, ``doc/chopper_ota_layout.md``). Run on
the schematic before anything was added (``tclsh checks/device_map.tcl
blocks/chopper_ota/devices.tcl build/spice/chopper_ota.spice`` with the
table of commit 27937d7), 16 of the map's 23 instances named variants that
the table lacked, so 38 of the 85 devices fit no shipped variant. Only the
tail and the 46 switch and inverter devices of the six banks were drawn.

Three of the misfits were drawn by extending a primitive, each with its
illegal cases in the generator tests:

* ``mirror`` puts every finger on a diffusion of its own when the units are
  one finger and a device has an odd count. The 0.42/0.35 reference copies,
  the 2.1/4 PMOS copies, the native stack, the triode replica, the servo's
  load and the ``vcm`` leg's tail cannot be split into pairs of fingers.
* ``mirror`` gives the diode's cascode a size of its own
  (``input_cascode_w`` and ``input_cascode_l``), because the loads carry a
  32/0.5 cascode on the diode and 16/1 on the copies.
* ``diffpair`` draws a one-finger pair as AB on a shared source, for the
  servo's 0.42/8 pair.
* ``mim_array`` drops the dummy ring with ``dummies 0`` for the 40-unit
  compensation.

A single device is a mirror with its gate a port, and the diode connection
of the ``vcm`` and ``vcg`` legs and of the bias stacks is made by the
block's wiring. The rest were redrawn in the schematic at the same W and L
with another finger count, so that each stack has one finger count:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Devices
     - Was
     - Now
     - Reason
   * - M2a to M2d (9.6/1.5)
     - nf=3
     - nf=2
     - a mirror unit pairs its fingers on shared drains
   * - MC2a, MC2b (32/0.5)
     - nf=8
     - nf=2
     - a cascode has one finger over each unit finger
   * - MRL (4.8/1.5), MRC (16/0.5)
     - nf=2, nf=4
     - nf=1, nf=1
     - one finger count in the stack, and the same finger widths as the
       diode side that it copies

A first redraw with four fingers a unit (2.4 um) and the copies' cascodes at
four fingers (4 um) moved the copy ratio to 4.147 at fs, 125 C, 1.1 V and the
output window to 49.42 mV at sf, -40 C, 1.1 V, both past their limits
(``signoff run signoff/chopper_ota.toml -j 3`` on a working tree that was
not committed). Trial runs of the ``op`` and ``window`` decks at single
crossings showed the finger widths of the copies' cascodes and of the
triode replica's diode moving both rows most, so the redraw keeps those two
at their finger widths and gives the diode-side replica the diode's. The rows then moved as below, from ``signoff run
signoff/chopper_ota.toml -j 4`` at commit 27937d7 to the same run at
commit 6140448, both on the schematic:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row, worst value
     - Before
     - After
     - Where
   * - ``dc_gain``, least
     - 57.99 dB
     - 58.32 dB
     - ff, 125 C, 1.1 V
   * - ``ugf``, least
     - 3.168 MHz
     - 3.229 MHz
     - fs, 125 C, 1.1 V
   * - ``phase_margin``, least
     - 53.68 deg
     - 54.15 deg
     - ff, -40 C, 1.5 V
   * - ``supply_current``, greatest
     - 32.45 uA
     - 32.48 uA
     - ff, 125 C, 1.5 V
   * - ``offset``, 3 sigma
     - -5.74 and 6.81 mV
     - -5.73 and 6.80 mV
     - tt, 125 C, 1.1 V
   * - ``copy_ratio``, range
     - 3.950 to 4.074
     - 3.959 to 4.058
     - tt, -40 C, 1.1 V and fs, 125 C, 1.5 V
   * - ``pair_margin``, least
     - 152.2 mV
     - 139.1 mV
     - sf, -40 C, 1.1 V
   * - ``tail_margin``, least
     - 57.61 mV
     - 57.48 mV
     - sf, 27 C, 1.1 V
   * - ``balance_margin``, least
     - 68.88 mV
     - 68.40 mV
     - sf, -40 C, 1.1 V
   * - ``output_window``, least
     - 51.20 mV
     - 50.75 mV
     - sf, -40 C, 1.1 V
   * - ``node_room``, least
     - 331.1 mV
     - 329.5 mV
     - sf, -40 C, 1.1 V
   * - ``step_overshoot``, greatest
     - 12.14 %
     - 11.65 %
     - ff, 27 C, 1.5 V
   * - ``rejection``, least
     - 86.38 dB
     - 86.44 dB
     - fs, 125 C, 1.1 V
   * - ``rejection_mismatch``, least
     - 59.46 dB
     - 59.79 dB
     - tt, sample 16
   * - ``output_excursion``, greatest
     - 48.90 mV
     - 49.01 mV
     - tt, sample 26
   * - ``vcm_step``, greatest
     - 5.66 mV
     - 5.64 mV
     - ff, 125 C, 1.5 V
   * - ``steer_resistance``, greatest
     - 12.90 kOhm
     - 12.90 kOhm
     - ss, -40 C, 1.1 V
   * - ``input_noise_1k``, greatest
     - 98.2 nV/rtHz
     - 99.2 nV/rtHz
     - ss (stretch, missed)

Every row but the stretch row holds its limit. The output window keeps
0.75 mV over its 50 mV, 0.45 mV less than before, and the pair's margin
moved most, by 13 mV at sf, -40 C, 1.1 V.

The device map is checked in ``tests/device_map.test`` on the schematic's
netlist, with its cases (VR1 below). The variants' own rows are listed in
``doc/prims.md``.

Review of the block layout plan
-------------------------------

A review of the plan's block layout, switch banks and offset row found four
serious faults. The plan was fixed, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - BL1
     - The output steer's drop was left out of the output window. A 20/0.35
       gate read 63 kOhm at 0.55 V at ss, -40 C, 1.1 V, which puts ``out``
       about 180 mV from ``vref`` for a die at the offset budget.
     - serious
     - The steer's on-resistance stays below about 14 kOhm at every
       crossing, and ``out`` outside the gaps is held to the window at
       every mismatch sample.
     - The rows ``steer_resistance`` (12.9 kOhm at worst, 80/0.35 with
       120/0.35) and ``output_excursion`` (48.9 mV at worst of 30 samples),
       met on the schematic (Chopping matrix). The steer bank's own rows
       ``ron_steer_lo``, ``_mid`` and ``_hi`` hold 14 kOhm at ``out`` of
       VDD/2 and 100 mV either side on its extraction at all 45 crossings,
       13.13 kOhm at worst (ss, -40 C, 1.1 V, at VDD/2), in ``signoff run
       signoff/prims.toml -j 6`` at commit b54e20c.
   * - BL2
     - The ``cm`` switches tied the gates to ``vcm``. The two 80/1 gates take
       0.24 pC from ``vss``, and a step below 10 mV would need about 24 pF on
       ``vcm``.
     - serious
     - The gates have their own leg ``vcg`` at the level of ``vcm``, and
       ``vcm`` carries DC bias only.
     - The row ``vcm_step``, 5.67 mV at worst over the 20 extreme crossings
       with ``vcg`` at 2 uA (Chopping matrix). The ``cm`` bank's rows
       ``ron_cm_lo``, ``_mid`` and ``_hi`` let each gate settle on ``vcg``
       within 1 % of a phase (1270 kOhm, 258.5 kOhm at worst), and
       ``q_cm_on`` and ``q_cm_off`` hold the charge that its edges add to
       ``vcg`` within a tenth of the gates' 0.24 pC (4.04 and -3.74 fC at
       worst), in ``signoff run signoff/prims.toml -j 6`` at commit
       b54e20c.
   * - BL3
     - The guard-ring rule check could not pass the clean block, so neither
       deleted-ring fault could be caught.
     - serious
     - On a block the check takes the expected gate count from the
       schematics of the placed variants.
     - Not built yet, listed as ``unbuilt:chopper_ota`` and
       ``unbuilt:fault_deleted_ring``.
   * - BL4
     - The block's copy-ratio row cannot be read on the extraction.
     - serious
     - The row runs on the schematic only, and both copies mis-sized is a
       fault against ``lvs``.
     - Not built yet, listed as ``unbuilt:fault_extra_cases``. The row
       ``steer_resistance`` reads the schematic's devices in the same way.

Review of the device map, the views and the modulator benches
-------------------------------------------------------------

A review of the plan's device map, its handed-over views and the modulator's
benches found five serious faults. The plan was fixed, and no limit was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - VR1
     - The device map could not be met with the primitives as they stood.
       About 25 of the 85 devices fit no legal variant (three-finger load
       units, two cascode sizes in one mirror, one-finger bias devices and
       servo pair, a diode-connected native, lone diodes), so the clean
       block would fail its own map test.
     - serious
     - The map test runs on the schematic first. Each misfit is drawn by an
       extended primitive with its illegal cases, or redrawn in the
       schematic at the same W and L, and the OTA's rows run again. The
       match is never loosened.
     - ``tests/device_map.test`` passes the map of all 85 devices on 23
       instances and fails a missing, a doubled and a shared device, a
       variant at a wrong L, a wider and a longer schematic device, a
       device of the other polarity, and garbled lines (Device map, above).
       Every new variant passes DRC, LVS, extraction and the guard-ring rule
       check with its bench rows in ``signoff/prims.toml``.
   * - VR2
     - The comparator has little headroom at VDD/2 when cold.
     - serious
     - A native input pair, designed at ss and fs, -40 C, 1.1 V first.
     - Not built yet, listed as ``unbuilt:sdm1``.
   * - VR3
     - The model's comparison was circular where it was fitted and absent
       elsewhere.
     - serious
     - gm follows the tail current over n UT, and the comparison runs at the
       extreme crossings of every corner.
     - Not built yet, listed as ``unbuilt:verilog_a``.
   * - VR4
     - The model could not represent the chopped mode.
     - serious
     - The model swaps the pair's gm and noise by phase.
     - Not built yet, listed as ``unbuilt:verilog_a``.
   * - VR5
     - The loop's offset rows judged the wrong quantities.
     - serious
     - Each forced record is judged by its own gap to an ideal loop.
     - Not built yet, listed as ``unbuilt:sdm1``.
