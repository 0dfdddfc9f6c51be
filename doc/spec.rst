=================================
jidra cell library: specification
=================================

1. Design
=========

jidra cells are dual-rail precharge gates in the sense-amplifier style (SABL)
for SKY130. Every signal between cells is a return-to-zero pair (X, X_N). While
CLK is low every cell precharges and both output rails are low (the spacer).
While CLK is high every cell evaluates, and exactly one output rail rises once
every input pair is valid. X = X_N = 1 is never legal. Inputs only rise while
CLK is high, so cells cascade as in domino logic.

Each output pair is made by one stage: a cross-coupled sense amplifier with
nodes P and P_N, a precharge pfet on each node, an always-on equaliser between
the sources T and F of the sense-amplifier nfets, a differential pull-down
network (DPDN) between T, F and the foot node Z, a footer from Z to VGND
gated by CLK, and an output inverter on each node (P_N drives Y, P drives
Y_N). Every DPDN is a decision tree, so it is complete, fully connected and
balanced: both rails of every input drive the same number of gates of the same
size.

2. Template
===========

The template matches sky130_fd_sc_hd, so wells, implants and rails continue
across a junction with a kit cell. It is drawn by the Magic Tcl procedures of
``layout/template.tcl``; its dimensions are given in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Height
     - 2.72 um
   * - Site and width
     - unithd, 0.46 um; every width is a whole number of sites
   * - VGND rail
     - met1 over li1, y from -0.24 to 0.24 um, with an mcon every site
   * - VPWR rail
     - met1 over li1, y from 2.48 to 2.96 um, with an mcon every site
   * - nwell
     - y from 1.305 to 2.91 um, x from -0.19 um to width + 0.19 um
   * - nsdm and psdm
     - full width, y from -0.19 to 1.015 um and from 1.355 to 2.91 um
   * - hvtp
     - full width, y from 1.25 to 2.72 um
   * - areaid.standardc
     - the whole cell, written by Magic for cells with standard-cell devices
   * - Devices
     - nfet_01v8 in the pwell, pfet_01v8_hvt in the nwell
   * - Pins
     - li1 or met1, labelled in the top cell; supplies VPWR, VGND, VPB and
       VNB. The LEF port of a pin that reaches met1 is its met1 alone, and
       its li1 is an obstruction (``lef write -toplayer``)
   * - Taps
     - none in the cell; sky130_fd_sc_hd__tapvpwrvgnd_1 in the rows

The implants and hvtp are written as Magic mask hints, so that they reach the
cell edge as the kit's do. Diffusion keeps at least 0.14 um from the cell
edge and the poly-contact implant at least 0.27 um, which the tap cell and
the kit's cells require at a junction. The true and complement pins of every
pair are drawn next to each other.

The nfet row holds contacts from y = 0.335 um with li extending 0.08 um along
y, so that signal li clears the VGND rail; the output inverters use the kit's
rows (nfet from y = 0.235 um, pfet to y = 2.485 um) with li extending along
x. Above the pull-down network, where there is no pfet, li runs in levels at
y = 0.97, 1.31, 1.65 and 2.21 um. Inside a stage, met1 runs on the tracks
given in the table below; every other met1 track is left to the router.

.. list-table::
   :header-rows: 1

   * - Net
     - met1 track y (um)
   * - T; over the pull-down network of dr_and2_1 also Z and N0
     - 0.51
   * - F
     - 0.85
   * - P
     - 1.26
   * - P_N
     - 1.70
   * - CLK
     - 2.21

3. Cells
========

3.1 Pins and functions
----------------------

The cells of this landing are given in the table below. Each rail function is
the conduction condition of its DPDN branch in rail pins, written once in
``cells/table.tcl``, from which the Verilog models are generated. The
schematics (``cells/CELL/CELL.cdl``) are written apart from that table.

.. list-table::
   :header-rows: 1

   * - Cell
     - Inputs
     - Y
     - Y_N
   * - dr_and2_1
     - A, A_N, B, B_N, CLK
     - CLK & A & B
     - CLK & (A & B_N | A_N & (B | B_N))
   * - dr_enc_1
     - A (single rail), CLK
     - CLK & IQ
     - CLK & IQN

dr_enc_1 is a flip-flop: IQ takes A at the rising edge of CLK and holds it
while CLK is high. It has no static inverter. A drives the true side through
MN_A; the false side has a reference branch MN_REF, whose gate is tied to
VPWR. MN_REF has MN_A's width and a gate 1.00 um long against 0.15 um, so it
is the weaker branch. With A = 1 the true side wins; with A = 0 only the
reference conducts.

3.2 dr_and2_1
-------------

The DPDN is the decision tree on A, then B: Z feeds A to N1 and A_N to N0;
N1 feeds B to T and B_N to F; N0 feeds B and B_N, both to F. Two
pfet_01v8_hvt gated by CLK, MP_PN1 and MP_PN0, precharge N1 and N0 to VPWR,
so that an input pair that arrives before the foot level finds both inner
nodes high whatever the previous cycle left there (architecture,
section 2.2). In the layout the footer, the A level and the B level are
separate diffusions, and the B level is ordered B_N, B_N, B, B, so that the
two gates of each B rail are neighbours joined by one poly bar; the bars of
B and B_N sit at the same height and have the same poly length. The
precharge pfets sit over the footer on its two gate lines, with their
shared VPWR contact over the footer's source, so one poly bar and one
contact serve the four CLK gates there. The devices and their
sizes are given in the table below.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - MN_A, MN_AN
     - 0.50
     - 0.15
     - 1
   * - MN_B1, MN_BN1, MN_B0, MN_BN0
     - 0.42
     - 0.15
     - 1
   * - MN_FT (footer)
     - 0.50
     - 0.15
     - 2
   * - MP_PN1, MP_PN0 (precharge of N1 and N0)
     - 0.42
     - 0.15
     - 1
   * - MN_SA0, MN_SA1
     - 0.42
     - 0.15
     - 1
   * - MN_EQ (equaliser)
     - 0.42
     - 1.00
     - 1
   * - MP_SA0, MP_SA1, MP_PC0, MP_PC1
     - 0.42
     - 0.15
     - 1
   * - MN_Y, MN_YN
     - 0.65
     - 0.15
     - 1
   * - MP_Y, MP_YN
     - 1.00
     - 0.15
     - 1

Two li stubs balance the input pairs, and they are the cell's only
balancing shapes. A's rail passes N1's li and the drop of CLK, which A_N's
does not, and B's bar crosses the break between the B-level diffusions and
runs beside CLK's drop, which B_N's does not. A stub rises from A_N's gate
contact to y = 1.93 um and one from B_N's to y = 2.29 um, lengths set so
that the rise, fall and average capacitances of both rails of each pair
agree within 2% at every corner (``make railcap``, section 7.6). The stubs
add 0.020 fF to A_N and 0.057 fF to B_N in the extracted netlist.

The cell is not yet drawn as two mirror-image halves (row
``plan:layout:dr_and2_1_mirror`` of ``signoff/pending``). The DPDN sits
left of the sense amplifier, T and F run to it on met1 tracks of different
lengths, both output inverters sit right of it, and P and P_N cross on two
met1 tracks. The total capacitance of each node pair, measured by
``make symmetry`` at tt (section 7.3), is given in the table below, before
the precharge of N1 and N0 (the extraction of commit 71d23cd, which
``tests/cases/symmetry/and2_extracted.spice`` holds) and after it (the
extraction of this change).

.. list-table::
   :header-rows: 1

   * - Pair
     - Before (fF)
     - Ratio
     - After (fF)
     - Ratio
   * - P, P_N
     - 4.804, 4.680
     - 1.027
     - 4.804, 4.680
     - 1.027
   * - T, F
     - 1.473, 2.493
     - 1.692
     - 1.473, 2.497
     - 1.696
   * - Y, Y_N
     - 2.038, 2.022
     - 1.008
     - 2.038, 2.022
     - 1.008
   * - N1, N0
     - 2.176, 1.564
     - 1.392
     - 2.633, 2.398
     - 1.098

Y and Y_N are within the 2% of the rule; the other pairs are rows of
``signoff/pending``. F carries three B-level drains against one on T and
twice T's extracted wiring (1.176 against 0.581 fF), and its met1 track runs
across the B level while T's stops beside the core. P is heavier through
its crossing track and the li by which Y_N's gate takes it. The precharge
pfets brought N1 and N0 closer, because both now carry a pfet drain, but
N1's li still runs over the whole network. The mirror-image layout is the
remedy for all three.

The cell before and after the precharge of N1 and N0 is compared in the
table below. Before is commit 71d23cd, whose energy deck ``signoff sim``
ran at each corner; after is the signoff run of this change. The delay is
read from the typical Liberty of each, and the worst NED is over tt, ss and
ff at 0.5 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - Area (um2)
     - 28.778 (23 sites)
     - 28.778 (23 sites)
   * - Mean energy, tt, 0.5 fF, inputs together (fJ)
     - 70.1
     - 89.5
   * - CLK to Y rise at the middle point, tt (ps)
     - 321
     - 340
   * - Worst NED, inputs together
     - 0.0249 (ss)
     - 0.0134 (tt)
   * - Worst NED, A last
     - 0.0300 (ss)
     - 0.0112 (tt)
   * - Worst NED, B last
     - 0.0218 (tt)
     - 0.0122 (tt)

The precharge of N1 and N0 costs 28% more energy per cycle and 19 ps of
evaluation delay, and brings every row under 0.02 at every corner. The
energy goes to the two inner nodes, which now charge to VPWR in every
precharge, and to the CLK pin, which drives four more gates (6.14 against
4.78 fF at tt).

3.3 dr_enc_1
------------

The devices of dr_enc_1 and their sizes are given in the table below.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - Fingers
   * - MN_A
     - 0.42
     - 0.15
     - 1
   * - MN_REF
     - 0.42
     - 1.00
     - 1
   * - MN_FT (footer)
     - 0.50
     - 0.15
     - 4
   * - MN_SA0, MN_SA1
     - 0.65
     - 0.23
     - 1
   * - MN_EQ (equaliser)
     - 0.65
     - 0.75
     - 1
   * - MP_SA0, MP_SA1, MP_PC0, MP_PC1
     - 0.42
     - 0.15
     - 1
   * - MN_Y, MN_YN
     - 0.65
     - 0.15
     - 1
   * - MP_Y, MP_YN
     - 1.00
     - 0.15
     - 1

4. Sizing
=========

4.1 Rule
--------

Devices that must match have equal W, L, finger count and orientation: the two
halves of the sense amplifier, the precharge pair, the two output inverters
and mirrored DPDN branches. L is at least 0.15 um, W at least 0.36 um for
nfets and 0.42 um for pfets, and a single nfet finger is at most 0.69 um wide
in the template's nfet row. The sense-amplifier devices are sized up until
the mean plus three standard deviations of NED over the 32 within-die samples
at tt stays below 80% of the cell's NED limit (section 5.1). The sizes come
from a schematic-level study (section 4.2). The energy bench of section 6
judges the nominal NED of the extracted cells; the check of this rule, which
needs the within-die deck, is not built yet.

4.2 Why these sizes
-------------------

The sizes were chosen in a schematic-level study in ngspice at tt, ss and ff,
on netlists without wiring. The decks of that study are not part of the
repository, so its figures are not quoted, and this section gives the reasons
for the sizes as design intent. The figures that the repository makes on the
extracted cells are those of section 4.3 and of sections 6 and 7.

In dr_and2_1 the B level of the DPDN and the four sense-amplifier devices are
0.42 by 0.15 um. The equaliser is long (L = 1.00 um) to keep it weak. When
the input pairs arrive apart, inner nodes that the previous cycle left low
can pull one sense node down early, and a strong equaliser would then let the
wrong side discharge. The characterisation drives every vector with each pair
arriving last, and a rail that should stay low and passes 10% of VPWR fails
it (section 7.1). The footer, whose width sets the speed of evaluation, has
two fingers of 0.50 um, and MN_A and MN_AN, in series with it, are drawn at
the same width. The output inverters copy the output stage of
sky130_fd_sc_hd__and2_1, an nfet of 0.65 um and a pfet of 1.00 um. The
precharge pfets of N1 and N0 are 0.42 by 0.15 um, the least pfet of the
template: they have the whole low phase of CLK to restore a node of about
2.5 fF, and a wider drain would only add to the charge of every cycle.

In dr_enc_1 the decision is the design problem. While CLK is low, T, F and Z
charge from the precharged sense nodes, and MN_A starts the evaluation with
its source well above ground, which leaves it less gate drive than the level
of A suggests. The reference must therefore be much weaker than MN_A, or the
trip level of A moves towards VPWR and mismatch can let the reference win.
MN_REF has the same W as MN_A and a longer L (1.00 against 0.15 um), so that
both sides of the sense amplifier see the same drain junction.

The sense-amplifier nfets are larger than in dr_and2_1, because their offset
adds to the spread of the trip level. The gate area aimed for is that of a
1.00 by 0.15 um device, which is wider than one finger of the nfet row allows
(section 4.1). The layout uses 0.65 by 0.23 um, which has the same gate area
within 1% and about the same mismatch. The equaliser is 0.65 by 0.75 um, at
the width of the sense-amplifier nfets and about the W/L of a 0.42 by 0.50 um
device. The margin and spread of the trip level that these sizes give on the
extracted layout are those of section 4.3 (rows ``enc_margin`` and
``enc_margin_sigma`` of the signoff run).

4.3 Figures
-----------

The decision of dr_enc_1 on its extracted layout, with a 50 ps CLK edge, is
given in the table below (``bench/enc_margin.sp`` in ``signoff run
signoff/jidra.toml``, one run per corner and 32 within-die samples at tt).
The margin is VPWR less the lowest high level of A that still gives Y.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trip level (V)
     - Margin (V)
     - Wrong outputs in 11 cycles
   * - tt
     - 1.171
     - 0.629
     - 0
   * - ss
     - 1.116
     - 0.484
     - 0
   * - ff
     - 1.242
     - 0.708
     - 0
   * - tt, 32 within-die samples
     - 1.058 to 1.371, mean 1.188, sigma 0.076
     - sigma / mean 0.125 (8.0 sigma)
     - 0 in every sample

The bench's search and its count of wrong outputs are tested on behavioural
encoders with a known decision level (``tests/bench.test``): an encoder that
decides at 1.0 V gives a trip level within the 3.5 mV step of the search.

5. Limits
=========

5.1 Energy balance
------------------

NED, the energy per cycle's (max - min) / max over every ordered pair of input
vectors, is held to a ceiling of 0.05 for one routed bit. The ceiling is
shared: 0.03 goes to routing and 0.02 to the cell. A cell's NED rows are held
to 0.02 at every corner, and are judged at the least output load of the
Liberty grid and at 15 fF on each rail, the worse of the two. The energy bench
on one extracted routed bit is held to the whole ceiling. The bench and its
results are described in section 6.

The routing share follows from the balance ratio of 1.03: the ratio of the
larger to the smaller total capacitance of the two rails of every routed
pair. A ratio r on a rail of capacitance C adds about (r - 1) C VPWR^2 to one
of the driving cell's cycles. The cycle's energy holds C VPWR^2 itself, so
that share is at most r - 1, which is 0.03. The same check bounds each rail's
coupling to rails of other pairs within that share, because coupling between
pairs whose values differ draws charge that depends on both.

5.2 Decision of dr_enc_1
------------------------

dr_enc_1 must decide correctly on every one of thousands of encoders on a
chip. Its rows are given in the table below; the bench is
``bench/enc_margin.sp``.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Where
   * - enc_margin
     - margin at least 0.40 V
     - tt, ss, ff
   * - enc_margin_sigma
     - sigma / mean of the margin at most 0.20, that is at least 5 sigma
     - 32 within-die samples at tt
   * - enc_wrong
     - no wrong output pair in the 11-cycle sequence
     - tt, ss, ff
   * - enc_wrong_mismatch
     - no wrong output pair in any sample
     - 32 within-die samples at tt

The rows are measured with a 50 ps CLK edge. The trip level of A rises as the
CLK edge slows, and with a CLK edge of 1.5 ns, the Liberty's max_transition,
enc_margin and enc_margin_sigma fail.

Mismatch is sampled at tt only, where signoff samples it. Five sigma gives
about 3 wrong encoders in 10 million. The margin of 0.40 V at every corner
stands in for the spread at ss and ff, where no samples are drawn; it is above
five times the within-die sigma that the signoff run gives at tt
(section 4.3).


6. Energy per cycle
===================

6.1 Bench
---------

Each jidra cell has an energy deck of its own, ``bench/energy_CELL.sp``, and
the kit's sky130_fd_sc_hd__xor2_1, maj3_1 and fa_1 have one beside them,
``bench/energy_kit.sp``, from the kit's SPICE netlist. ``bench/energy.tcl``
writes a deck for any cell of the cell table from its pins, its kind and its
schematic's port order, so a new cell joins with its line in the table and
its bench in ``signoff/jidra.toml``; the Makefile writes one for each cell of
the library. Each deck is one signoff bench and one ngspice session per
corner that holds every arrival scenario and load of its cell, so the decks
run side by side and a fault re-runs only the deck of its cell
(architecture section 12). Each instance has its own VPWR source and its own
0 V sense source in series with its CLK pin and with each input pin. Every
input sequence holds every ordered pair of valid input vectors once, in a
de Bruijn order, after two warm-up cycles. The stimulus is given in the
table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - CLK
     - 4 ns period, high for 2 ns, 50 ps edges; rises through 50% at
       2 + 4k ns
   * - Dual-rail inputs
     - 0.1 ns edges; one rail rises 0.3 ns after CLK rises and falls 0.2 ns
       after CLK falls
   * - Scenario ``together``
     - every input pair rises at the same time
   * - Scenario ``X_last``
     - pair X rises 0.5 ns after the others
   * - dr_enc_1, scenario ``before``
     - A moves 0.5 ns before the rising edge and holds for the cycle
   * - dr_enc_1, scenario ``inside``
     - A moves 1.0 ns after a rising edge, to the value sampled at the next
   * - Kit cells
     - one change of the input vector per cycle, 0.3 ns after CLK rises
   * - Loads
     - 0.5 fF (the least load of the Liberty grid) and 15 fF on both rails
       of every jidra output; 5 fF and 15 fF on every kit output
   * - Pin checks
     - one instance with CLK held low and the first data input (a
       precharged cell's first true rail, a sampler's data pin) high for
       1 ns once a cycle, 0.3 ns after CLK rises; for a precharged cell, one
       more with CLK running and every input rail held low, and one with
       CLK running and the same data input high, 0.3 to 1.3 ns into the
       high phase; 0.5 fF on each output rail. A sampler evaluates in every
       cycle, so its CLK has no check
   * - Inverter of the hand calculation
     - sky130_fd_sc_hd__inv_1 in every jidra cell's deck, its input high
       for 1 ns once a cycle, at 0, 15 and 30 fF
   * - Transient
     - 10 ps maximum step, long enough for the 66 cycles of a three-input
       cell

6.2 Measure
-----------

The energy of a cycle is VPWR times the charge that the instance takes from
every driver, which is what the chip's supply pays for it (architecture
section 7). Its parts and their integration limits are given in the table
below. A window starts at the 50% point of CLK's rise and ends at that of the
next rise; it holds one evaluation and the precharge that follows it, and is
labelled by the vector pair (previous, current). A pin's rise starts where it
passes 0.1% of VPWR going up, and its fall where it passes 99.9% going down.
A pin's span, from the start of a rise to the start of the next fall, belongs
to the window that holds its middle.

.. list-table::
   :header-rows: 1

   * - Part
     - Charge
     - Limits
   * - VPWR
     - drawn from the instance's VPWR source
     - the window
   * - clock
     - taken by CLK from its sense source
     - from the start of CLK's rise to the start of its fall, in the window
   * - inputs
     - taken by each dual-rail input rail from its sense source, summed
     - from the start of the rail's rise to the start of its fall, for each
       rail that rises in the window
   * - single-rail, printed apart
     - taken by each single-rail pin (dr_enc_1's A, every input of a kit
       cell) from its sense source, summed
     - while the pin is high, within the pin's own cycle: the window moved
       by the time from CLK's rise to the start of the pin's edge
       (-0.55 ns for ``before``, -3.05 ns for ``inside``, 0.25 ns for the
       kit's cells), so that an edge is counted in the cycle whose value it
       carries even where the pin falls cycles later

The total is the sum of the VPWR, clock and input parts, and the rows judge
it. A single-rail pin's driver draws charge that follows the data in any
circuit, so that part is printed beside the row and not counted in NED
(Design review of the architecture, finding D4). A kit cell has no clock
and no dual-rail input, so its total is its VPWR part.

``bench/ned.tcl`` reads the levels and currents that the deck writes and
integrates them by the trapezoidal rule, which is the rule by which ngspice
conserves charge, so the integral of a source's current is the charge that
the circuit took. ngspice's ``meas ... integ`` is not used, because it
applies Simpson's rule over runs of equal steps, which does not conserve
charge across the sharp steps of a supply current. For each instance the
script prints the mean, least, greatest and standard deviation of every
part and of the total; NED = (max - min) / max and NSD (standard deviation
over the mean, over all pairs) of the total and of the VPWR part; and, for
the total and the VPWR part, the pairs that set the largest and the smallest
energy with every part at those pairs. For each cell and scenario it prints
the NED of the total at the worse load, which its row judges, and the VPWR
part's NED at that load beside it. It fails, and prints no figure, on an
error reported by ngspice, a garbled or missing line, a missing column, a
window past the end of the transient, a sequence that misses an ordered
pair, CLK not rising in a window, a pin high twice in one window or still
high at the end of the transient where its span may lie in a window.

Three checks of the measure run with it at every corner, each as rows. The
first is a hand calculation on sky130_fd_sc_hd__inv_1, driven high once per
cycle: its energy grows by C VPWR^2 when a load C is added. It sits in every
jidra cell's deck and its rows take dr_and2_1's, because signoff binds no row
to a deck that holds only kit cells. The second integrates every VPWR window
of every deck again with ngspice's own cumulative trapezoid (``integ``), over
windows taken from the deck's timing rather than from the clock waveform, and
compares it with the first; for the kit's deck the figure is printed and
gates nothing, for the same reason of signoff's, and stands as a row of
``signoff/pending``. The third is the second calculation of pin charge: with
every input low, dr_and2_1's CLK discharges nothing as it rises; the data pin
rises once a cycle with CLK held low, and in a precharged cell once more in
an instance of its own while CLK is high. The mean charge that a pin takes
over its span, over its checks, is compared with the corner's Liberty
rise_capacitance times VPWR. dr_and2_1's A needs both kinds of edge, because
N1 is precharged: with CLK low, MN_A charges the floating foot node Z from N1
as A rises, so A's gate faces a channel near VPWR less a threshold and takes
0.71 of the Liberty figure at tt, while with CLK high the footer holds Z at
VGND; the Liberty's figure is the mean of every rise of A in the
characterisation cycles, which hold both. dr_enc_1's A is a single-rail pin,
so its check also stands for the single-rail part. The rows are given in the
table below.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
   * - energy_cv2
     - (E(15 fF) - E(0)) / (15 fF VPWR^2) of the inverter
     - 0.97 to 1.03
   * - energy_cv2_step
     - (E(30 fF) - E(15 fF)) / (15 fF VPWR^2) of the inverter
     - 0.99 to 1.01
   * - energy_second_CELL, energy_second_kit
     - largest difference between the two integrals of a VPWR window, over
       the instance's largest energy, for each deck
     - at most 0.001
   * - pin_charge_dr_and2_1_clk, pin_charge_dr_and2_1_a,
       pin_charge_dr_enc_1_a
     - charge of the pin check over Liberty rise_capacitance times VPWR
     - 0.85 to 1.15

A sense source on the wrong pin, or an integral over the wrong edge, fails
the pin rows. On the tt run of commit 71d23cd, CLK's charge (8.08 fC) over A's
Liberty charge (1.66 fC) is 4.86, and A's (1.54 fC) over CLK's (8.64 fC) is
0.18; integrated from the start of each fall to the start of the next rise,
the same waveforms give -8.08 fC and -1.54 fC, ratios of -0.94 and -0.92
(``bench/ned.tcl``'s procedures on that run's waveform, with the spans
taken between falls and rises). ``tests/energy.test`` holds both on a
synthetic waveform, the second through a deliberate test bug applied to a
copy of the script, together with hand calculations of every part.

6.3 Results
-----------

The NED of each cell and scenario, at the worse of its two loads, is given in
the table below beside the kit's cells, with the NED of the VPWR part alone
at the same load. The figures come from ``signoff run signoff/jidra.toml``
on this change, which precharges dr_and2_1's inner nodes; dr_enc_1's and
the kit's figures are those of the change that counted the charge of every
driver, which this change leaves as they were
(``build/signoff/jidra/spec/values.csv`` and each bench's ``post.log``).
Every row of a jidra cell is held to 0.02 at every corner. The worse load
is 0.5 fF in every jidra row and 5 fF in every kit row.

.. list-table::
   :header-rows: 1

   * - Cell
     - Scenario
     - NED tt
     - NED ss
     - NED ff
     - VPWR part, NED tt
     - Mean energy, tt, least load (fJ): total (VPWR, clock, inputs)
   * - dr_and2_1
     - together
     - 0.0134
     - 0.0117
     - 0.0122
     - 0.0066
     - 89.5 (61.6, 20.4, 7.4)
   * - dr_and2_1
     - A last
     - 0.0112
     - 0.0084
     - 0.0106
     - 0.0066
     - 89.6 (61.6, 20.4, 7.5)
   * - dr_and2_1
     - B last
     - 0.0122
     - 0.0077
     - 0.0116
     - 0.0100
     - 89.1 (61.7, 20.4, 6.9)
   * - dr_enc_1
     - A before the edge
     - 0.0422
     - 0.0461
     - 0.0418
     - 0.0492
     - 77.0 (55.8, 21.2, none)
   * - dr_enc_1
     - A inside the high phase
     - 0.0286
     - 0.0337
     - 0.0268
     - 0.0311
     - 77.4 (56.2, 21.2, none)
   * - sky130_fd_sc_hd__xor2_1
     - one change per cycle
     - 1.25
     - 1.23
     - 1.27
     - 1.25
     - 8.5 (VPWR only)
   * - sky130_fd_sc_hd__maj3_1
     - one change per cycle
     - 1.13
     - 1.12
     - 1.14
     - 1.13
     - 8.3 (VPWR only)
   * - sky130_fd_sc_hd__fa_1
     - one change per cycle
     - 1.03
     - 1.02
     - 1.03
     - 1.03
     - 17.4 (VPWR only)

The figures of dr_enc_1 with A before the edge are over the deck's sequence,
in which each ordered pair meets one next value of A. A's next edge falls
inside the window, so windows with the other next value, which the sequence
lacks, can draw more, and these figures are a lower bound.

The single-rail charge printed beside the rows is, at tt and the least load,
a mean of 0.51 fJ (before) and 0.66 fJ (inside) for dr_enc_1's A, at most
2.04 and 2.66 fJ in the cycles where A rises, and a mean of 5.8, 4.5 and
8.1 fJ for the inputs of xor2_1, maj3_1 and fa_1, at most 24.9, 19.3 and
35.3 fJ. The least is below zero, down to -2.7 fJ for maj3_1: in a cycle
where a pin holds high, the cell can push charge back into its driver.

The kit's NED is above 1 because some cycles return charge to VPWR. Its mean
energy is lower than a jidra cell's because a static gate draws nothing in a
cycle whose output holds, which is the dependence on data that the jidra
cells remove. At 15 fF the jidra rows fall to 0.0089, 0.0074 and 0.0080 for
dr_and2_1 and to 0.0284 and 0.0199 for dr_enc_1 at tt. In dr_and2_1 every row
now draws most at 00>11 at tt; counting the clock and the inputs raises its
rows at tt and ff, where the inputs and the clock carry most of the spread,
and lowers A last and B last at ss (0.0084 and 0.0077 against 0.0137 and
0.0107 from VPWR alone). It lowers both dr_enc_1 rows, whose clock charge
adds to every cycle and follows the data little. The checks of section 6.2
give 1.0286, 1.0323 and 1.0219 (energy_cv2), 1.0052, 1.0036 and 1.0061
(energy_cv2_step), at most 1.2e-5 (energy_second of both jidra decks; 1.5e-5
printed for the kit's), 0.930, 0.940 and 0.926 for dr_and2_1's CLK, 0.938,
0.948 and 0.928 for its A and 0.986, 0.988 and 0.987 for dr_enc_1's A
(pin_charge) at tt, ss and ff.

6.4 Misses
----------

Every row of dr_and2_1 passes at every corner. Before this change its rows
were 0.0211 to 0.0300: with A last, a B = 1 that arrived before A joined N1
to T and N0 to F while the foot level was still open, so both sides shared
charge with inner nodes that the previous cycle had left low, and the side
that stayed high was restored from VPWR. With N1 and N0 precharged, an
early B finds them at VPWR whatever the data, and the VPWR part of that row
fell from 0.0328 to 0.0066 at tt. Both of dr_enc_1's rows are over their
limit at every corner, and each is a row of ``signoff/pending`` with its
figures, the vector pairs that set them and the part that carries the
spread.

Over the deck's sequence, dr_enc_1 draws most in cycles that sample A = 1
(0>1 against 0>0 and 1>0), and VPWR carries the spread. With A before the
edge, the row's figures over that sequence are a lower bound (section 6.3).
A is high through the precharge before such a cycle, so MN_A's channel joins
the precharged cluster of T, Z and F, and the extra charge is lost in the
evaluation. The effect is smaller when A changes inside the high phase,
after the decision.

The planted NED fault (architecture section 13) now has a passing row to
break: it moves dr_and2_1's NED with both pairs together to 0.0205, and
signoff's faults check finds that row failing with the fault and passing
without it.


The inverter's first hand calculation is 0.2% past its limit at ss. The step
from 15 to 30 fF gives the expected C VPWR^2 within 0.6% at every corner, so
the excess is the unloaded inverter's own: its output is moved by its input's
edge through the gate-drain capacitance, which a loaded output barely feels.


7. Characterisation
===================

7.1 Method
----------

``char/char.tcl`` characterises one cell at one corner in one ngspice
process, in its own run folder under ``build/char/run``, with one thread. It
reads the netlist that ``signoff extract`` writes, the kit's combined models
and the cell's area from its LEF, and feeds ngspice through a pipe
(``sim/ngspice.tcl``), so that the models are read once and a setup search
can choose its next trial from the results before it. Any error line that
ngspice prints, a measurement that finds no value, an output that does not
reach 90% of VPWR or a rail that should stay low and passes 10% of VPWR fails
the run, and no table is written. ``char/liberty.tcl`` then writes one
Liberty file per corner from the results of every cell, and
``char/verilog.tcl`` takes the specify delays from the typical one. The grid
and stimulus are given in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Input slews (20% to 80%)
     - 0.01, 0.035, 0.12, 0.43 and 1.5 ns, each a straight ramp of slew / 0.6
       from rail to rail
   * - Output loads
     - 0.5, 2.1, 8.9, 37.8 and 160 fF on both rails of every output; the
       least is the kit's, the greatest the limit of sky130_fd_sc_hd__inv_1,
       whose devices the output inverters copy
   * - Thresholds
     - delay at 50%, transition from 20% to 80% (the hd Liberty's)
   * - Constraint tables
     - 3 by 3, CLK slew by data slew, at 0.01, 0.12 and 1.5 ns, with 2.1 fF
       on each rail
   * - Simulator
     - 10 ps first step, 100 ps longest step, ``trtol`` 0.01;
       ``tests/second.test`` holds the CLK to Y delay and transition of the
       middle point within 5% of a separate deck with a 1 ps step
   * - Corners
     - tt 1.80 V 25 C, ss 1.60 V 100 C, ff 1.95 V -40 C, as locked in
       ``signoff/jidra.limits.toml``

One transient per load holds the cycles of every slew, laid end to end. In
each cycle the edges come one at a time: the rails that are set before CLK
rise in the low phase, CLK rises 1 ns after them, the other rails rise in the
high phase and the last one after them, CLK falls once the output has
settled, and the rails fall after the precharge. A precharged cell has a
cycle for every vector with its pairs set before CLK (the CLK arcs) and for
every vector with each pair last (the data arcs). A cell of n pairs has
n 2^n data cycles, so only the middle slew runs them all. A first transient
at the middle point (0.12 ns, 8.9 fF) finds the slowest cycle of every data
arc, and the other slews run those cycles beside every CLK cycle. dr_enc_1
has four cycles per slew, which sample A after A was 0 and 1. The first
cycle of each transient warms the cell up and is not measured.

A data rail that another jidra cell drives falls about one precharge delay
after CLK falls, and earlier under clock skew. While the rails are still
high, MP_PN1 and MP_PN0 help to charge T and F through the network, and
P and P_N through the sense-amplifier nfets. A rail that falls with CLK
cuts that help, and the precharge is slower (354 against 271 ps at tt at
the middle point). So after the cycles above, every slew runs each vector
of a precharged cell once more, with its rails falling together with CLK on
CLK's ramp. These cycles serve only the precharge arcs and the falling
capacitance of the data rails. dr_and2_1 then has 72 cycles per load, of
which 20 let the rails fall with CLK.

7.2 Views
---------

The arcs and constraints of each cell are given in the table below. Every
delay is that of the slowest side state at its grid point, and its
transition comes from the same cycle. For the precharge of dr_and2_1 the
side states are the vectors, each with its rails falling after the outputs
have settled and with its rails falling with CLK; the second is the slower
at every grid point of the committed files.

.. list-table::
   :header-rows: 1

   * - Cell
     - Group
     - Content
   * - dr_and2_1
     - Y, Y_N from CLK
     - ``combinational``, positive unate: cell_rise (evaluate, inputs set
       before CLK rises) and cell_fall (precharge)
   * - dr_and2_1
     - Y, Y_N from a data rail
     - ``combinational_rise``, positive unate: cell_rise and rise_transition
       only, for each rail that can arrive last and raise that output; a
       data rail falls only while CLK is low, when both outputs are already
       low
   * - dr_and2_1
     - A, A_N, B, B_N to CLK
     - ``setup_falling``, rise_constraint: the latest arrival before CLK
       falls at which the output still reaches 90% of VPWR
   * - dr_enc_1
     - ``ff ("IQ","IQN")``
     - clocked_on CLK, next_state A; Y = (CLK&IQ), Y_N = (CLK&IQN)
   * - dr_enc_1
     - Y, Y_N from CLK
     - ``rising_edge`` (cell_rise) and ``falling_edge`` (cell_fall)
   * - dr_enc_1
     - A to CLK
     - ``setup_rising`` and ``hold_rising``, each with rise_constraint and
       fall_constraint: the new value (setup) or the old value (hold) must
       be taken, with the CLK to output delay within 10% of its delay far
       from the edge
   * - both
     - pins
     - capacitance as charge over swing, averaged over every edge of the
       pin at the middle point, rising and falling apart, so that both rails
       of a pair are measured over the same set of cycles; a data rail's
       falling capacitance also takes its falls with CLK; CLK is a clock
       pin
   * - both
     - internal_power
     - on each output, from CLK: rise_power is the evaluation's energy from
       VPWR less the load's C VPWR^2, fall_power the precharge's; on each
       data input, the energy of its own edges in the CLK cycles, where it
       raises no output
   * - both
     - leakage_power
     - CLK low with every rail a spacer, and CLK high with every valid
       vector (dr_enc_1: CLK and A, all four)

The setup of a data rail to the falling edge is searched in two steps. Every
side state is searched at the middle point of the table, and the side state
that needs most setup is searched at the other eight points. Each search
brackets the setup between an offset at which CLK has fallen before the rail
starts and one at which the output is at 90% before CLK starts to fall, and
halves the bracket six times. Below the setup the output's peak falls steeply
(at tt at least 0.9639 of VPWR at the setup and at most 0.4427 of VPWR 30%
short of it, in the bench ``setup_fall`` of the signoff run of the
characterisation change), and a second simulation whose rails arrive at other
times finds the edge a little away from the search's. So the table holds the
least offset found to work plus the greater of 5 ps and 5%, and the bench
``setup_fall`` holds the tables with the guard to 0.9 of VPWR. The runs
without a guard that led to it were made while the characteriser was written,
and their settings are not kept, so their figures are not quoted.

The constrained rail arrives at least 2 ns after CLK starts to rise, because
the floating precharged nodes droop while CLK is high, and a table searched
with an earlier rail is too short for a rail that comes later. The runs that
set the 2 ns were made while the characteriser was written, and their
settings are not kept, so their figures are not quoted. The setup and hold of
dr_enc_1 are searched in the same way at all nine points and written without
a guard, because signoff's arcs check simulates them.

CLK is marked a clock pin (``clock : "true"``) in every Liberty file, as
the kit marks the clock pins of its flip-flops, so that a block defines its
clock on the CLK net and no virtual clock is needed. Its combinational arcs
still carry CLK's arrival into the rails, so a block that times them sees
the evaluation launched by CLK's rising edge and the precharge by its
falling edge.

The leakage of a state with CLK high is read at the end of a 30 ns hold that
follows the evaluation, with Gear's integration, and fails if it moves by
more than 5% over the last 10 ns. An operating point is not used there,
because the sense amplifier is bistable with CLK high and an operating point
can settle it half-way between its two states, where it draws a crossing
current many orders above the evaluated cell's leakage. With CLK low the
precharge sets every node, and the operating point is used.

7.3 Checks
----------

The Liberty files are checked by signoff and by the project's own checks, as
given in the table below.

.. list-table::
   :header-rows: 1

   * - Check
     - What it holds
   * - signoff logic
     - the transistors against the rail functions of the Verilog and
       Liberty views, every input vector, spacers included, at tt and ss
   * - signoff liberty
     - OpenSTA and Yosys read every file; pins, area and arcs agree with the
       other views; every specify delay lies in its table's range
   * - signoff arcs
     - delays and transitions within 5% or 2 ps of ngspice at one grid point
       and at bends, setup and hold of dr_enc_1 working at the table and
       disturbed 30% short of it, capacitance, energy and leakage within a
       factor of 1.35
   * - signoff rebuilt
     - the committed Liberty, LEF and Verilog against the ones just built
   * - ``char/railcap.tcl`` (``make railcap``)
     - both rails of every input pair within 2% in capacitance,
       rise_capacitance and fall_capacitance, in every Liberty file
   * - ``char/symmetry.tcl`` (``make symmetry``)
     - P against P_N, T against F, Y against Y_N and N1 against N0 within
       2% in total capacitance, on the extracted netlist at tt
   * - bench ``setup_fall``, rows ``setup_fall_works`` and
       ``setup_fall_disturbed``
     - dr_and2_1 at the middle point of each setup_falling table, in both
       side states, in a deck written apart from the characteriser: the
       output reaches 90% of VPWR at the setup and does not 30% short of it
   * - bench ``precharge_fall``, rows ``precharge_fall_delay`` and
       ``precharge_fall_transition``
     - dr_and2_1 at the middle point of its CLK arcs, in a deck written apart
       from the characteriser, every vector with its rails falling with CLK
       on CLK's ramp: the slowest vector's precharge delay and its fall
       transition, for Y and for Y_N, within the larger of 5% and 2 ps of
       cell_fall and fall_transition
   * - ``tests/second.test``
     - the CLK to Y delay and transition at the middle point and A's
       capacitance of the typical Liberty against a deck written apart from
       the characteriser, at a 1 ps step, within 5%, 5% and 15%; the
       capacitance from a rise of A with CLK low, one with CLK high and a
       fall

Signoff leaves the setup of dr_and2_1 to the falling edge unsimulated: with
``precharge = "!CLK"`` no input sequence it may drive lets a rail rise while
CLK falls. The bench ``setup_fall`` stands in, and the item is the row
``own:arcs:dr_and2_1/setup_falling`` of ``signoff/pending``.

Signoff's arcs check holds every data rail at its level through CLK's fall,
so it never drives the rails falling with CLK, and it reads dr_and2_1's
precharge 15% to 50% faster than the tables at the grid points it picks.
The bench ``precharge_fall`` stands in, and the items are the row
``jidra:arcs:dr_and2_1/*/*/CLK-Y*/fall`` of ``signoff/pending``. The planted
fault ``tests/faults/precharge_fall_late.patch`` sets the middle point of
Y's cell_fall in the typical Liberty back to 271.1 ps, its value with the
rails falling late, and the row ``precharge_fall_delay`` fails under it. At
tt's middle point the precharge now lies within 5% of the evaluation (354
against 340 ps), so the delay of ``tests/second.test`` cannot tell a table
read at the other edge there; its test 1.4, which asks for more, is a
listed miss of ``tests/misses``.

The symmetry check measures each node with ngspice on the extracted netlist
and the kit's models, with CLK and every input rail low and VPWR at the
corner's voltage. Every node but the supplies and the inputs is held at its
operating point through 1 uF to a source without AC, so the figure is the
sum of every capacitance on the node, wiring, junctions and gates together,
as the extracted netlist leaves junction and gate charge to the models
(design review, finding D3). The node under test takes 1 V of AC at 1 GHz,
and its capacitance is the imaginary part of its current over the angular
frequency. The figures are flat within 0.01% from 316 MHz to 3.16 GHz.
Between T and F the equaliser, in weak inversion a few mV apart, loads the
higher side more, so each member is given half of the charge it sends into
the other less half of what it takes from it, and a mirrored cell then
reads equal within 0.003%. Test symmetry-1.2 holds Y of the extraction of
commit 71d23cd (2.038 fF) within 5% of a hand calculation from the model
parameters and the extracted wiring: 0.723 fF of wiring, 0.425 and
0.362 fF of drain junction of the nfet at 0 V and the pfet reverse-biased
by VPWR, 0.160 and 0.071 fF of overlap, and 0.235 fF of the on nfet's
channel, 1.977 fF in all.

7.4 Results
-----------

The figures of each cell at the middle point of the grid (0.12 ns slew and
8.9 fF, the kit's grid point 0.1225 ns and 8.9 fF) are given in the table
below, beside sky130_fd_sc_hd__and2_1 and dfxtp_1 from the kit's Liberty.
They are read from the committed Liberty files, which ``make libs`` of the
change that let the rails fall with CLK wrote. Delays are the slowest side
state's.

.. list-table::
   :header-rows: 1

   * - Cell
     - Figure
     - tt
     - ss
     - ff
     - Kit, tt
   * - dr_and2_1
     - CLK to Y rise (evaluate), ps
     - 340
     - 581
     - 235
     - and2_1 A to X rise: 179
   * - dr_and2_1
     - CLK to Y fall (precharge), ps
     - 354
     - 537
     - 264
     - and2_1 A to X fall: 195
   * - dr_and2_1
     - A last to Y rise, ps
     - 350
     - 584
     - 246
     - 
   * - dr_and2_1
     - Y rise transition, ps
     - 154
     - 227
     - 125
     - and2_1 X: 102
   * - dr_and2_1
     - setup of A to CLK fall, ps
     - 313
     - 561
     - 213
     - 
   * - dr_and2_1
     - capacitance A, A_N, B, B_N, CLK, fF
     - 0.92, 0.92, 1.43, 1.43, 6.14
     - 0.90, 0.90, 1.38, 1.38, 5.88
     - 0.95, 0.95, 1.48, 1.47, 6.29
     - and2_1 A: 1.46
   * - dr_and2_1
     - cell leakage, pW
     - 45.1
     - 44.2
     - 74.6
     - and2_1: 2.7
   * - dr_enc_1
     - CLK to Y rise, A = 1, ps
     - 252
     - 410
     - 179
     - dfxtp_1 CLK to Q rise: 370
   * - dr_enc_1
     - CLK to Y_N rise, A = 0, ps
     - 459
     - 792
     - 293
     - dfxtp_1 CLK to Q fall: 346
   * - dr_enc_1
     - setup of A, rise and fall, ps
     - 27, -75
     - -14, -116
     - 47, -55
     - 
   * - dr_enc_1
     - hold of A, rise and fall, ps
     - 54, 174
     - 121, 277
     - 29, 129
     - 
   * - dr_enc_1
     - capacitance A, CLK, fF
     - 0.62, 6.34
     - 0.61, 6.10
     - 0.62, 6.53
     - dfxtp_1 D, CLK: 1.68, 1.79

A jidra rail is slower than the kit's AND because the sense amplifier must
flip before the output inverter switches, and its precharge goes through the
same two stages. Precharging N1 and N0 made dr_and2_1's evaluation slower
(340 against 321 ps at tt) and lengthened the setup of A to the falling edge
(313 against 235 ps). It also made the precharge faster while the data rails
stay high (271 against 426 ps at tt), but a rail that falls with CLK cuts
that help, and the table holds that slower case. dr_enc_1 decides A = 0
against the weaker reference branch (0.42 by 1.00 um against MN_A's 0.42 by
0.15 um), so Y_N rises about 200 ps after Y would. Its rising setup and its
hold of a falling A are the largest: a late 1 must still beat the reference,
and an early 0 must not let the reference win before the sense amplifier has
latched.

7.5 Run counts and time
-----------------------

The run counts and times of the characterisation are given in the table
below. They come from ``taskset -c 0,1 bash .ci/run`` in a fresh clone of
commit 236fccb, alone on 2 cores, whose ``make`` runs two characterisations
at a time; the figures are the ``runs`` and ``times`` of each
``build/char/CORNER/CELL.tcl``. A run is one transient or one set of
operating points in the cell's single ngspice process; a search is one setup
or hold value.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Runs
     - Cycles per load
     - Searches
     - Models (s)
     - Grid (s)
     - Constraints (s)
     - Total (s)
   * - dr_and2_1
     - tt
     - 21
     - 72
     - 40
     - 10.3
     - 73.4
     - 40.7
     - 125.7
   * - dr_and2_1
     - ss
     - 21
     - 72
     - 40
     - 10.7
     - 88.1
     - 37.6
     - 137.5
   * - dr_and2_1
     - ff
     - 21
     - 72
     - 40
     - 9.0
     - 74.5
     - 39.5
     - 124.1
   * - dr_enc_1
     - tt
     - 13
     - 20
     - 36
     - 10.0
     - 11.2
     - 29.3
     - 51.0
   * - dr_enc_1
     - ss
     - 13
     - 20
     - 36
     - 9.4
     - 11.6
     - 36.3
     - 57.7
   * - dr_enc_1
     - ff
     - 13
     - 20
     - 36
     - 10.2
     - 12.3
     - 33.1
     - 56.1

The six processes took 552 s of one core, about 4.6 minutes on 2 cores. The
commit before the cycles whose rails fall with CLK (acfd773), run the same
way on the same machine just before, took 111.9, 115.7 and 102.7 s for
dr_and2_1 (grid 58.7, 62.2 and 52.1 s) and 492 s for all six. The 100 grid
cycles that let the rails fall with CLK thus cost dr_and2_1 14 to 22 s a
corner. The same commit had taken 385 s for all six in the pilot run of the
characterisation change, so both runs here were about a quarter slower.

For release 0.1 the projection counts dr_xor2_1 as dr_and2_1, and dr_maj3_1
and dr_xor3_1 at 3 pairs: 33 cycles in the first transient and 152 per load
(32 at the middle slew, 20 at each other slew and 40 whose rails fall with
CLK), and 72 searches (4 side states at the middle point and 8 other points
for each of 6 rails). At the costs of the earlier pilot run (0.16 s a grid
cycle and 0.7 s a search of dr_and2_1) this gives about 190 s per
three-input cell and corner, and about 235 s if the cost grows with the
device count (24 devices against 19). All five cells at three corners then
take 1,860 to 2,140 s of one core, 15.5 to 17.8 minutes on 2 cores, over
the 15 minutes of the budget; at the costs of this run it is about a
quarter more. The levers left are the output's settling time, which is
sized for 160 fF at every load, and one bisection step fewer (a search
halves its bracket six times).

7.6 Misses
----------

Both rails of every input pair agree within 2% in every Liberty file of this
change (``make railcap``: at most 1.019, B_N's rise capacitance at tt).
Before it, B carried 4.2% to 6.3% more than B_N through its wiring (0.61
against 0.54 fF in the extraction of commit 71d23cd), and the precharge of
N1 and N0 put A 2.0% to 3.8% over A_N. The li stubs of section 3.2 balance
both pairs. Their lengths sit in a narrow window, because the rise and
fall capacitances of a pair differ in opposite senses: B's fall
capacitance exceeds B_N's by 6% while its rise capacitance exceeds it by
2% to 4.5%, so a stub long enough for the one must not overshoot the other.
The three node pairs of the symmetry check over 2% are the misses of
dr_and2_1 (section 3.2).

8. Routed block
===============

8.1 Block
---------

The first routed block, ``first``, places every row cell of the library in a
small dual-rail datapath, so that signoff's routed check (DRC and LVS of the
block's GDS) runs in CI from the first cells on. Its netlist is written by
``block/first/netlist.tcl`` from ``cells/table.tcl``. Each sampler takes one
bit of the single-rail input ``a[7:0]``; each combinational cell of the table
then follows 12 times, every instance fed with the oldest pairs that no
instance has read yet, and, once every pair has been read, with the pairs of
the pool in turn from its first. The pairs that no instance reads leave the
block as ``y[k]`` and ``y_n[k]``. With dr_enc_1 and dr_and2_1 this gives 8
encoders and 12 AND gates: a reduction tree over the 8 encoders, then a
chain that takes one encoder's pair at each gate, ending in one output
pair. A cell added to the table joins the block without an edit of the
script. The block gives way to the exact 8-bit RCA once dr_xor2_1, dr_maj3_1
and dr_xor3_1 are drawn (row ``plan:block:rca8_exact``).

CLK reaches every jidra cell through a tree of sky130_fd_sc_hd__clkbuf_4
written into the netlist, each buffer driving at most 8 loads (3 leaves and a
root for 20 cells). The block is built by ``make block`` with
OpenROAD-flow-scripts on the sky130hd platform, with the library's committed
LEF, its typical Liberty and the GDS of ``make`` added to the kit's views.
The settings that differ from the platform's defaults are given in the table
below.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value and reason
   * - ``SYNTH_NETLIST_FILES``
     - the written netlist; synthesis is skipped
   * - ``CORE_UTILIZATION``, ``PLACE_DENSITY``
     - 47%, 0.60
   * - ``PRE_FLOORPLAN_TCL`` (``block/first/hold.tcl``)
     - connects VPWR and VPB to VDD and VGND and VNB to VSS, then sets every
       rail net, every clock net and every clock buffer dont_touch. The
       supplies come first because ``global_connect`` skips a dont_touch
       instance: a floorplan run with the two steps swapped left VPWR,
       VGND, VPB and VNB of the clock buffers unconnected
   * - ``PRE_CTS_TCL`` (``block/first/cts.tcl``)
     - replaces ``clock_tree_synthesis``, which would rebuild the held tree
       and stops on the dont_touch buffers (ODB-0370), and propagates the
       clock through the written tree
   * - ``SKIP_ANTENNA_REPAIR``, ``SKIP_ANTENNA_REPAIR_POST_DRT``
     - 1; a diode on one rail alone would load it more than its complement,
       and the rails are dont_touch (the repair stops with ODB-0373 on
       them). The detailed router's ``check_antennas`` still runs and its
       count is reported
   * - Tap cells
     - the platform's, sky130_fd_sc_hd__tapvpwrvgnd_1 every 14 um

The flow adds a buffer on each single-rail input (8
sky130_fd_sc_hd__clkdlybuf4s50_1, chosen by its port buffering). No rail net
and no clock net is buffered, resized or rerouted alone.

8.2 Pins
--------

The LEF views are written with ``lef write -toplayer``. The port of a pin that
reaches met1 (CLK, Y, Y_N and the rails) is then its met1 alone, and the li1
beneath it is an obstruction; pins drawn on li1 alone (A, A_N, B, B_N) keep
their li1 port. Where a port offers li1 beside met1, the router may reach the
pin on its li1 and drop its own mcon on or beside the cell's. The block's
flow was run once more with the LEF views of the characterisation change
(commit ``ad7582a``, written without ``-toplayer``) in place of
``cells/*/*.lef``, and signoff's routed check was pointed at its GDS. The
detailed router reported no violation, but the kit's KLayout deck found
13 ct.1, 26 ct.1_a, 24 ct.1_b and 3 ct.2 errors and Magic 18 mcon.1 and
12 mcon.2 errors. Each of the 66 KLayout errors lies within 0.5 um of an
mcon that the router dropped on a rail net, where the li1 of a Y or Y_N pin
holds the cell's own mcon. ``tests/layout.test``
3.1 to 3.4 show that no port of a built or committed LEF lists li1 beside
met1.

The pin rules of the architecture (met1 pin boxes on the block's three-site
grid, complement pins at the pair offset, no met1 inside a cell but the rails
and the pin boxes, and a twin of each cell for flipped rows) are not applied
yet. They come with the rework of the cells that follows this block.

8.3 Results
-----------

The figures of this section are from ``make block`` and ``make pairs`` on the
change that added the block, on 2 cores (``taskset -c 0,1``,
``NUM_CORES=2``) and on 8; both runs gave the same SPEF. The routing result
is given in the table below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Die
     - 39.3 by 39.3 um; 683 um2 of cells, 60% of the core after routing
   * - Instances
     - 8 dr_enc_1, 12 dr_and2_1, 4 clkbuf_4, 8 input buffers, taps and fill
   * - Detailed-router violations
     - 0
   * - Antenna violations after detailed routing
     - 0 nets, 0 pins (``check_antennas``)
   * - Wire length
     - 687 um: met1 143, met2 336, met3 174, met4 32, li1 and met5 0
   * - Vias
     - 278: li1 to met1 80, met1 to met2 151, met2 to met3 43, met3 to
       met4 4
   * - Signoff routed check
     - every row cell used as now drawn; Magic's DRC and the kit's KLayout
       deck find no error; LVS matches 432 devices
   * - Flow time
     - 83 s on 2 cores, 80 s on 8

``make pairs`` (``block/pairs.tcl``) reads the SPEF that the flow's final
step extracts with OpenRCX and the platform's rules, and gives for every
output pair of every instance the wire capacitance of each rail (ground and
coupling, the D_NET total, checked against the sum of its CAP lines) and its
pin capacitance (the typical Liberty capacitance of every input pin it
reaches). A block output port adds no load. The ratio is the greater
capacitance of the pair over the lesser. The worst and median ratios over the
20 pairs are given in the table below.

.. list-table::
   :header-rows: 1

   * - Ratio
     - Worst
     - Median
   * - Total, wire and pins
     - 1.316 (s4_dr_enc_1, 4.87 against 3.70 fF)
     - 1.081
   * - Wire alone
     - 1.674 (s3_dr_enc_1, 1.96 against 1.17 fF)
     - 1.142

These ratios are the baseline of plain routing, which the balanced routing of
release 0.2 must beat; no limit is set on them yet. The block built again
with the dr_and2_1 whose inner nodes are precharged, whose pins sit where
they did, gives 2.553 (s5_dr_enc_1) and 1.163 by wire alone, and 1.454 worst
(g5_dr_and2_1) and 1.085 median in total with the pin capacitances of the
Liberty files that let the rails fall with CLK (``make pairs`` on that
change, on 8 cores): the plain router's choices move with the cells' other
shapes. The output pair ``y[0]``, ``y_n[0]`` carries no pin load, so its
total ratio is its wire ratio. The routed lengths of the rail with the
largest wire capacitance (r13_n: met1 2.27, met2 5.22, met3 7.82 and met4
14.28 um), times the platform's capacitance per um of each layer, give
4.90 fF against the 5.59 fF of the extraction; ``tests/block.test`` 9.1 holds
the two within 35% of each other.
