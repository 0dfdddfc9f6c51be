=======================================
jidra design review: findings and fixes
=======================================

1. Findings of the first review
===============================

The design review of the architecture lists thirteen findings, R1 to R13.
The table below gives each with its failing case as the review states it,
its severity, the fix taken, and the test or run that covers it. Where that
test is not built yet, the table says so, and the part stands as a row of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - dr_maj3_1 with C still a spacer: a rail function written as a sum of
       products, or as the inverse of the other rail, gives 1 where the
       transistors give 0.
     - high
     - Each rail function in ``cells/table.tcl`` is the conduction condition
       of its pull-down branch in rail pins. dr_and2_1 has
       Y = CLK & A & B and Y_N = CLK & (A & B_N | A_N & (B | B_N)). The
       signoff configuration sets ``legal`` to exclude only X = X_N = 1.
     - Signoff's logic check drives the extracted dr_and2_1 through every
       input vector, spacers included, at tt and ss, and compares its rails
       with the functions of the Liberty and Verilog views; it passes in the
       signoff run of the characterisation change. ``tests/verilog.test``
       1.2 and 1.4 drive the generated model through all nine states of its
       input pairs, and 1.6 shows that the same bench fails a model whose
       false rail is the inverse of the true one.
   * - R2
     - dr_enc_1 samples A at the rising edge, but a combinational model
       Y = CLK & A hides sampling errors.
     - high
     - dr_enc_1 is a sampler in the cell table (next state A, Y = CLK & IQ,
       Y_N = CLK & IQN), and its Verilog model is a posedge flip-flop.
     - dr_enc_1's Liberty holds ``ff ("IQ","IQN")`` with next state A, and
       setup and hold of A to the rising edge. Signoff's logic check passes
       on it at tt and ss, and its arcs check finds the cell working at each
       setup and hold of the tables and disturbed 30% short of it at tt, ss
       and ff, in the signoff run of the characterisation change.
       ``tests/verilog.test`` 1.3 and 1.4 show the model taking A at the
       rising edge and holding it while CLK is high. The Icarus run of the
       routed block is not built yet (row ``plan:test:icarus_rca8``).
   * - R3
     - The clock-tree tool takes no combinational CLK pin as a sink, so CLK
       stays one unbuffered net.
     - medium
     - A tree of the kit's clock buffers written into the block netlist and
       set dont_touch, its skew reported at every CLK pin.
     - In part. The first routed block (``block/first``, specification
       section 8) carries a tree of sky130_fd_sc_hd__clkbuf_4 written into
       its netlist, dont_touch through the flow, and signoff's routed check
       passes on it in the signoff run of the change that added it. The
       skew report at every CLK pin is not built yet; it comes with the
       routed RCA (row ``plan:block:rca8_exact``).
   * - R4
     - A pending row for an unbuilt item makes signoff fail.
     - high
     - Unbuilt items are rows keyed ``plan:KIND:NAME``.
     - The CI signoff run of this landing, which ends in SIGNOFF OPEN with
       the plan rows present.
   * - R5
     - A pull-down network in which A drives two gates and A_N one puts
       unequal loads on the rails that drive it.
     - high
     - Every pull-down network is a decision tree. In dr_and2_1, A and A_N
       each drive one gate and B and B_N two. In the layout each rail's gates
       are neighbours joined by one poly bar at the same height as its
       partner's, with equal poly length (``cells/dr_and2_1``).
     - ``char/railcap.tcl``, run by ``make railcap`` in CI, holds both rails
       of every input pair within 2% in every Liberty file; its tests are
       ``tests/railcap.test`` (a pair just under and just past 2%, the
       unequal pair in both orders, a missing, garbled or incomplete Liberty
       file, and the pending rows that keep a miss open). ``make railcap``
       finds every pair within 2% in the Liberty files of the change that
       precharged dr_and2_1's inner nodes, where li stubs on A_N and B_N
       balance the wiring by which B was 4.2% to 6.3% over B_N before
       (specification, section 3.2). The balance check of the routed block
       is not written yet (row ``plan:check:balance``).
   * - R6
     - A balance ratio of 1.10 lets a routed pair add more than the NED
       ceiling.
     - high
     - The ratio is 1.03, set from the energy budget (``doc/spec.rst``,
       section 5).
     - Not built yet: the balance check and the energy bench on a routed bit
       (rows ``plan:check:balance`` and ``plan:bench:routed_bit``).
   * - R7
     - dr_enc_1 with a static inverter has NED 0.23, because the inverter
       charges from VPWR whenever A falls.
     - medium
     - dr_enc_1 has no static inverter. A is compared with a reference
       branch whose gate is tied to VPWR (``doc/spec.rst``, section 3.3).
     - The sign-off bench ``bench/enc_margin.sp`` shows that dr_enc_1 decides
       correctly at tt, ss and ff, with its margin and its within-die spread
       (``doc/spec.rst``, section 4.3). The energy bench holds dr_enc_1 to
       two NED rows, ``ned_dr_enc_1_before`` and ``ned_dr_enc_1_inside``;
       both miss 0.02 and are rows of ``signoff/pending``, with their
       figures in ``doc/spec.rst``, sections 6.3 and 6.4.
   * - R8
     - Signoff's sample runs use tt_mm and drop a deck's own mc section, so
       die-to-die columns would repeat the within-die figures.
     - medium
     - Die-to-die runs are made by the project's own script with section mc.
     - Not built yet: the variation script and its test (row
       ``plan:bench:variation``).
   * - R9
     - The dynamic bench judged the sources of the sense-amplifier nfets,
       which never reach the target, and took its limit at ff.
     - medium
     - P, P_N and the output rails are judged, at every corner, and the least
       figure is stated.
     - Not built yet: the dynamic bench (row ``plan:bench:dynamic``).
   * - R10
     - A full grid with every side state and a long setup search takes over
       60 minutes of CI on 2 cores.
     - high
     - Budgets are set by counted ngspice runs, several grid points per
       transient, small constraint tables, one energy deck per cell, each
       one ngspice session per corner.
     - The measured times of ``make`` and ``make check`` in the README,
       with the energy bench's cycles, time points and session time per
       corner on 2 cores, and the characteriser's ngspice runs, cycles and
       time per cell and corner with the projection for release 0.1
       (``doc/spec.rst``, section 7.5).
   * - R11
     - Matched sketches already reach NED 0.051 at ss, and the peaks depend
       on the previous vector.
     - high
     - None to the ceiling. The design (equaliser, input timing) is worked
       until the cells meet it, and a miss is listed with its value.
     - The energy benches (``bench/energy_CELL.sp``, one per cell) run
       every ordered pair of input vectors, with the inputs rising and
       falling a stated time after CLK, so the previous vector's effect is
       measured as a cascade sees it, and count the charge of every driver.
       Their rows ``ned_dr_and2_1_together``, ``_a_last``, ``_b_last``,
       ``ned_dr_enc_1_before`` and ``_inside`` hold every cell and scenario
       to 0.02 at tt, ss and ff; all five miss and are rows of
       ``signoff/pending`` (``doc/spec.rst``, section 6).
   * - R12
     - Eight mismatch samples cannot support the within-die gate.
     - medium
     - 32 within-die samples, statistic mean plus three sigma.
     - Not built yet: the within-die deck, which is to run, per cell, the
       scenario and load that set its nominal worst NED in the energy bench
       (row ``plan:bench:energy_wid``).
   * - R13
     - MRED divides by zero at a = b = 0.
     - low
     - MRED is taken over the pairs with a nonzero exact sum.
     - Not built yet: the error model's test at a = b = 0 (row
       ``plan:model:error``).

2. Cases of the second review
=============================

A second reading of the plan and the specification raised the cases below.
Each that held for the plan is entered here, with what held as the reading
states it and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - What held
     - What was done
   * - 1
     - The balance check compares only the two rails of one pair. Coupling
       between rails of two pairs whose values differ charges from VPWR in
       a data-dependent way (about 0.13 of a cycle's energy for 1 fF each
       way), and shows X ^ W, which is the secret when X and W are shares.
     - The rule is part of the balance check's row: each rail's coupling to
       rails of other pairs is bounded within the routing share. The check is
       a release 0.2 part and is not built yet (row ``plan:check:balance``).
   * - 2
     - dr_enc_1 decides by a strong branch beating a reference branch. A
       mismatch sample in which the reference wins gives the same rail for
       both values of A, which a NED row alone does not catch and would even
       pass.
     - dr_enc_1 was sized for its decision margin over the within-die spread.
       The sign-off bench ``bench/enc_margin.sp`` now holds it, with a 50 ps
       CLK edge, to four rows: a margin of at least 0.40 V at every corner,
       at least 5 sigma of 32 within-die samples at tt, and no wrong output
       pair at any corner or in any sample (``doc/spec.rst``, section 5.2).
       On the extracted layout it passes all four in the signoff run given
       in the specification, section 4.3. The within-die energy row, which
       will also fail a sample with a wrong output pair, is not built yet
       (row ``plan:bench:energy_wid``).
   * - 3
     - The 0.05 NED ceiling was spent twice: 0.03 on routing by the balance
       ratio and up to 0.05 on the cell by its own row.
     - The cell's NED row is held to 0.02, the routing share to 0.03, and the
       routed-bit energy bench to the whole 0.05 (``doc/spec.rst``,
       section 5). The cell rows are the ``ned_*`` rows of the energy bench,
       at max 0.02 (``doc/spec.rst``, section 6); the routed-bit bench is not
       built yet (row ``plan:bench:routed_bit``).
   * - 4
     - The NED rows named no output load, and a large load in the denominator
       hides a cell's own imbalance.
     - The NED rows are run at the least load of the Liberty grid and at
       15 fF, and the worse is judged (``doc/spec.rst``, section 5). Each
       ``ned_*`` row of the energy bench takes the larger NED of its two
       loads; ``tests/energy.test`` 3.3 shows a row taking the low load's
       figure and another the high load's. In the signoff run given in
       the specification, section 6.3, the worse load is 0.5 fF in every
       jidra row and 5 fF in every kit row.

3. Findings of the review after the first landing
=================================================

The review of the plan's changes after the first landing raised the five
findings below, C1 to C5. Each is entered here with what held as the review
states it and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Case
     - What held
     - What was done
   * - C1
     - The energy matrix cannot run on every mismatch sample within the CI
       budget.
     - The full matrix runs at the three nominal corners (specification,
       section 6). The within-die deck, which runs per cell only the
       scenario and load that set its nominal worst NED, is not built yet
       (row ``plan:bench:energy_wid``).
   * - C2
     - Magic's LEF writer put the li1 under a met1 pin into the pin's port,
       so a router could reach the pin on its li1 and drop its own mcon on
       or beside the cell's.
     - The LEF views are written with ``lef write -toplayer`` (specification,
       section 8.2). ``tests/layout.test`` 3.1 to 3.4 fail where a port of a
       built or committed LEF lists li1 beside met1, and signoff's lef check
       and the routed check of the first block pass in the signoff run of
       the change that added the block. The met1 pin boxes at the rule's
       places, with the complement at the pair offset, come with the rework
       of the cells that follows that block.
   * - C3
     - Sizing chased an imbalance that sizing cannot fix.
     - Not taken up yet. The rule of the specification, section 4.1, still
       holds the mean plus three sigma of NED to 80% of the limit, and no
       size of this release was changed for it. The nominal misses are rows
       of ``signoff/pending`` that name the change to the network. Judging
       the within-die part alone needs the within-die deck, which is not
       built yet (row ``plan:bench:energy_wid``).
   * - C4
     - Straps inside a cell would collide with twins, CLK and shields.
     - No cell of this release has straps. The rule of met1 inside a cell
       (the rails and the pin boxes only) and the twins for flipped rows
       come with the rework of the cells that follows the first routed
       block.
   * - C5
     - The NED fault had no passing row to break.
     - One NED row per cell and scenario. Since dr_and2_1's inner nodes are
       precharged, ``ned_dr_and2_1_together`` passes at every corner, and
       the fault ``tests/faults/ned_bump.patch``, which moves its NED to
       0.0205, fails it; signoff's faults check passes on the signoff run
       of that change (specification, section 6.4).

4. Findings of the review after the third landing
=================================================

The review of the plan's change after the third landing (energy counted at
every driver, the mirror-image layout rule, the encoder study, one energy
deck per cell) raised the five findings below, D1 to D5. Each is entered
here with the test or run that covers it, or the reason that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - Finding
     - What held
     - Test or run
   * - D1
     - The within-die energy deck was left out of the CI budget.
     - None yet. The within-die deck is not built (row
       ``plan:bench:energy_wid``); its time on 2 cores is recorded in the
       README when it is. CI runs the nominal decks only, and their times are
       in the README's table of measured times.
   * - D2
     - An encoder that cannot meet its share stops every release.
     - The encoder's energy rows ``ned_dr_enc_1_before`` and
       ``ned_dr_enc_1_inside`` run at tt, ss and ff in every signoff run and
       stay listed misses in ``signoff/pending`` (figures in the
       specification, sections 6.3 and 6.4). The share is not raised. The
       encoder's redesign is ordered before the pin rework.
   * - D3
     - The symmetry rule measured wiring only.
     - ``char/symmetry.tcl`` (``make symmetry``, run in CI) measures the
       total small-signal capacitance of each node with ngspice on the
       extracted netlist and the kit's models, and holds each pair within
       2% (specification, section 3.2). ``tests/symmetry.test`` covers a pair
       just under and just past 2%, the larger member in both orders, a node
       missing from the netlist, a garbled and a missing netlist, ngspice
       stopping, and the pending rows that keep a miss open. Test
       symmetry-1.2 holds the figure of Y against a hand calculation from
       the model parameters and the extracted wiring within 5%.
   * - D4
     - Single-rail pins had no per-cycle driver charge.
     - ``bench/ned.tcl`` counts a single-rail pin edge by edge within its
       own cycle and prints it beside the row, outside NED
       (``tests/energy.test``, and the pin checks ``pin_charge_*`` of the
       energy benches; specification, section 6.2).
   * - D5
     - The cross-coupled pair cannot be a mirror image.
     - Not drawn yet. dr_and2_1 still crosses P and P_N on two met1 tracks
       of the first layout, and the symmetry check finds P 2.7% heavier than
       P_N (row ``symmetry:dr_and2_1:P``). The crossing with equal li1 and
       poly lengths comes with the mirror-image layout of the cell (row
       ``plan:layout:dr_and2_1_mirror``).

5. Defects found after the landings
===================================

Defects found in landed work, and not by a review of the plan, are given in
the table below.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Defect
     - Fix
     - Covered by
   * - dr_and2_1's precharge arcs held rails falling late
     - Characterised with rails also falling with CLK; up to 53% slower
     - Bench ``precharge_fall`` and its planted fault
   * - Three statements claimed more than was measured
     - Each now names its condition: the 50 ps CLK edge of the decision
       rows, averages of the rail capacitances, a lower bound for the
       encoder's NED with A before the edge
     - Not covered by a test
