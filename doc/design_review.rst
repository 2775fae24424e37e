Design review
=============

The plan was read against the requirements before any design work, by hunting for cases
that break ordinary operation, limits and mode changes, and the time budgets. Each row below
is a case that was shown by reading or hand calculation, the fix that the plan took, and the
test or run that covers it now. Where the part is not built yet, the row names the planned
test and says that it has not run.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - signoff's abutment check stacks a shifter on a copy of itself across VSS, at any x and
       with the VDDH pins unjoined. A single-height VDDH island ends 1.56 um above VSS, so two
       islands on different nets face each other closer than NW.b1 (1.8 um).
     - blocker
     - Double-height shifters with VSS at top and bottom and VDD in the middle. The island
       keeps 0.94 um from each VSS edge and 1.8 um from each side (1.87 um with the side
       overhang of row 15).
     - signoff drc and abutment of lift_shift_mirror_1 pass at commit 2821cfa, with the cell
       stacked on itself and beside every cell in the double-height rows.
       lift_shift_cross_1 is not drawn yet.
   * - 2
     - At ss, -40 C and VDDL 0.36 V the rival's NMOS cannot beat a long-L PMOS at 1.2 V, so
       the rival fails logic and arcs at a 0.36 V slow corner.
     - blocker
     - Library corners at VDDL 0.60 V (tt, 25 C) and 0.54 V (ss, -40 C). The subthreshold
       range is covered by the VDDL sweep.
     - signoff logic and arcs of lift_shift_cross_1 at both corners. Not run yet.
   * - 3
     - The fault patches edit a stick diagram while signoff reads the built GDS, so without a
       build step no item changes and the faults check fails.
     - blocker
     - Each fault has a build command that redraws only the shifter's GDS.
     - signoff faults passes at commit 2821cfa. Both builds run ``make gds-shift_mirror``,
       which redraws only the shifter. The engine gives every drawing its own temp folder,
       because two PCell loads at once had collided on one file name of the kit's.
   * - 4
     - With MP3's drain cut, P floats to VDDH and MP2 turns off, so the standby current falls
       and a 5 nA limit alone never catches it.
     - serious
     - The static-current figure exists only when X has settled in every state.
     - ``benches/static_current.sp`` measures the state currents only once X has settled,
       and ``tests/test_shifter_benches.py`` shows that it prints no mirror_idd_na for a
       stand-in cell whose X stays low or ends 0.1% short of a rail band. The fault
       feedback_drain_cut is caught by spec:static_current at commit 2821cfa, because
       neither corner prints mirror_idd_na.
   * - 5
     - ORFS buffers output ports with a VDDL buffer, which undoes the shift, and routed LVS
       still passes.
     - serious
     - DONT_BUFFER_PORTS = 1, X nets dont_touch, and our own test that each VDDH output port
       is driven by a shifter's X.
     - ``tests/test_block.py`` reads the routed netlist of ``lift_block`` and finds each of
       its four outputs driven by one shifter's X, at commit 77326e6. A netlist with two
       lift_inv_1 between a shifter and its port fails, as do a port with two drivers and a
       cell that the library does not hold.
   * - 6
     - The paper's inner node A shares the name of input pin A. Merged, MP3 never turns off
       and the mirror draws current in standby.
     - serious
     - Inner nodes are NODE_A and NODE_B.
     - ``tests/test_spice.py``: every committed schematic is parsed, and an inner net with a
       pin's name (``tests/cases/pin_named_net.spice``) fails. The shifter's schematic
       passes with NODE_A, NODE_B and second-stage nodes Z and ZB (Q is the latch's pin).
   * - 7
     - With Metal1 tracks at offset 0, the tracks at 0.42 and 2.94 um leave 0.12 um to the
       rails, under M1.b (0.18 um).
     - serious
     - Metal1 tracks at 0.21 um offset, six of eight clear of the rails.
     - ``keenlift/template.py`` and the engine's pin check (``tests/test_stick.py``); signoff
       drc of lift_inv_1. The routed block uses Metal1 tracks at 0.21 um offset and routes
       with no violation, and signoff routed passes at commit 77326e6.
   * - 8
     - The kit's ntap1 PCell draws nBuLay, whose NBL rules no row cell can meet.
     - serious
     - Ties are drawn from Activ, Cont and Metal1 by the engine.
     - ``tests/test_stick.py`` (no row cell holds 32/0); signoff drc of lift_tap and of
       lift_shift_mirror_1, whose VDDL and VDDH ties are drawn the same way.
   * - 9
     - At the slow corner the feedback limits NODE_A to about 0.5 V, near MN3's threshold,
       and a long-L MP3 only adds drop and capacitance.
     - serious
     - MP1 and MP3 wide and short, MN3 and MN4 sized for about 0.5 V on their gates, the
       sizing bench reports NODE_A.
     - The sizing run reports NODE_A and NODE_B at the end of A's high and low halves over
       a VDDL sweep (``doc/shifter.rst``). With a 1:2 mirror of L = 1 um, NODE_A ended its
       high half periods at 0.71 V at the slow corner's lowest VDDL (0.28 V) and at 1.20 V at
       0.54 V on the schematic (commit a468cf4). With the mirror at L = 2 um, extracted, it
       ends at 0.71 V with VDDL at 0.30 V and 1.08 V at 0.40 V and above (commit 1c5b4fb). Spec
       lowest_vddl_slow is met at 0.28 V on the schematic and at 0.29 V after extraction
       (commit 2821cfa).
   * - 10
     - With the probe's sizes a single-height shifter needs about 30 sites.
     - serious
     - Superseded by row 1. The long-L PMOS stand along the island's height, budget 17 to
       19 sites.
     - figure lift_shift_mirror_1.area_um2 of signoff lvs: 61.29 um2, 19 sites by two rows
       (commit 2821cfa).
   * - 11
     - The stage budgets did not add up on 8 cores and broke the 60 minute limit on 2 cores.
     - serious
     - Budgets per stage on 8 and 2 cores, 3 by 3 constraint tables, bisection for the
       lowest VDDL, stage times printed by CI.
     - ``.ci/run`` prints each stage's time. On a fresh clone at commit 8a4ad8b, with
       characterisation of three cells, the shifter's benches and both planted faults, it
       took 48 s to install, 2 s for layout and extraction, 64 s to characterise, 2 s to
       build and 143 s to test on 8 cores (4.3 min in all). Pinned to two cores
       (``taskset -c 0,1``) at the same commit it took 63, 3, 96, 3 and 167 s (5.5 min).
       The other cells and the block are not built yet, so their share of the budget has
       not been measured.
   * - 12
     - The input inverter's VDDL NWell piece inside a shifter has no tie, so its body is an
       anonymous net and LVS and extraction fail.
     - blocker
     - A VDDL tie inside the piece.
     - signoff lvs and pex of lift_shift_mirror_1 pass at commit 2821cfa, and the extracted
       MP6 has its body on VDD and the island's PMOS on VDDH. The rival is not drawn yet.
   * - 13
     - With the island 0.9 um from the top and bottom edges, an NMOS drain contact between
       island and VSS rail misses by 0.04 um.
     - serious
     - Island 0.94 um from those edges, NMOS in the side strips.
     - signoff drc and abutment of lift_shift_mirror_1 pass at commit 2821cfa. Its NMOS lie
       in the side strips and above and below the VDDL piece.
   * - 14
     - The detailed placer does not match a double-height cell's rails to its rows, and with
       SYMMETRY X it could flip a shifter onto an odd row and short VDD to VSS.
     - serious
     - SYMMETRY Y only, shifters placed by script on even rows and fixed, and a test of the
       routed DEF.
     - LEF of lift_shift_mirror_1 with SYMMETRY Y (signoff lef passes). ``tests/test_block.py``
       finds every shifter of the routed DEF on an even row in N or FN, and fails on cases
       with a shifter on an odd row, flipped to FS or off any row. signoff routed (DRC and
       LVS) passes at commit 77326e6.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - A row cell whose NWell stops at its side edges is too narrow where it stands at a row
       end or beside a shifter side with no VDDL band. lift_fill_1 has 0.48 um of NWell
       against NW.a (0.62 um). For nand2 and buf_2 at their planned widths the PMOS PCell's
       own NWell (0.31 um around Activ) already reaches past the cell edge, so the cell
       breaks the plan's "no overhang" instead of NW.c.
     - serious
     - Every row cell's NWell band overhangs each side edge by 0.07 um, and the engine keeps
       PMOS Activ 0.24 um from the side edges so that the PCell's NWell stays inside that
       overhang. The shifters must keep their islands 1.87 um and their NMOS Activ 0.38 um
       from a side edge with no band, or clear of the height of a neighbour's band.
     - Kit DRC (run_drc.py, no density) on a one-site cell drawn by
       ``tests/cases/nwell_edge_probe.py``: NW.a fails with no overhang and passes with
       0.07 um. A four-site cell with two parallel PMOS fingers showed no NW rule in either
       case. ``tests/test_stick.py`` has a case just inside and one just outside each limit of the
       engine, among them the PMOS side limit and all four margins of the shifter's island.
       signoff drc and abutment of lift_inv_1, lift_tap and lift_shift_mirror_1 pass with the
       overhang.

Review of the shifter's views
-----------------------------

After the shifter was drawn, its views and its figures outside its own benches were read
again. The cases were run on the extracted netlist and the committed views. The figures in
the failing cases are the review's and were not run again here, except where the last
column names a run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Two shifters under a VDDH grid in OpenROAD: pdngen prints PDN-1041 and skips the
       standard cell, so no via reaches either Metal2 bar. Routing VDDH as a signal stops
       with DRT-0305, because a POWER net is not routable.
     - blocker
     - Shifters in a fixed column with their bars aligned. VDDH joins them by the smallest
       drawn means, a Metal2 strap along the column or a via stack written by the block's
       script, and the block's notes say which.
     - signoff routed (DRC and LVS of the block) passes at commit 77326e6. A Metal3 VDDH
       stripe crosses each bar, and the block's script adds two Via2 cuts per bar after
       pdngen (``doc/block.rst``).
   * - 17
     - With VDDL off and VDDH up, X sits at VDDH and the cell draws microamps, while the
       Liberty said X = A and at most 745 pW. A power-aware tool saw no corruption.
     - serious
     - power_down_function "!VDD + !VDDH + VSS" on X, "!VDD + VSS" on every row cell's
       output. The README and ``doc/shifter.rst`` say that X needs isolation while VDDL is
       off.
     - ``tests/test_views_liberty.py`` reads the committed Liberty files, and
       ``tests/test_liberty_writer.py`` the writer's text. The static bench's VDDL-off rows
       give 4.6 uA at typ and 8.0 uA at slow (VDDH 1.08 V) with X at VDDH (``signoff run``
       at commit 1c5b4fb), and stay pending. The study's VDDL-off rows are not run yet: the
       study will run them.
   * - 18
     - ABC read the typ Liberty and kept the shifter as a mappable buffer (function A,
       61 um2). Only the tap was dont_use.
     - serious
     - Shifters, taps, ties and fill are dont_use.
     - ``tests/test_synth_dont_use.py`` maps a design that needs a buffer with Yosys and ABC
       and finds no shifter, and finds one with dont_use taken off. lift_tie and the fill
       cells are dont_use in both Liberty files (``tests/test_views_liberty.py``).
   * - 19
     - VDDH was 1.2 V at both corners, so the Liberty's output range had zero width and the
       slow tables did not bound a VDDH domain timed at the kit's slow supply (1.08 V).
     - serious
     - The slow corner's VDDH is 1.08 V, in the locked specification.
     - signoff spec at slow_0p54V_m40C in ``.ci/run`` on a fresh clone at commit 8a4ad8b: lowest VDDL 0.29 V
       (limit 0.40 V), standby 0.0431 nA (limit 5 nA). The Liberty's output range is 1.08 to
       1.2 V. At 1.08 V the slow rise takes 17.7 ns and a conversion 105.9 fJ, against
       5.06 ns and 54.4 fJ at 1.2 V, and one point of the slow arcs is pending
       (``doc/shifter.rst``, Open points).
   * - 20
     - The LEF had no antenna data, so check_antennas after routing saw no gate area on A
       (about 0.75 um2) and reported no violation.
     - serious
     - The LEF writer gives ANTENNAMODEL OXIDE1 with ANTENNAGATEAREA on inputs and
       ANTENNADIFFAREA on outputs, measured from the layout.
     - ``tests/test_lef.py`` compares lift_inv_1's A (0.2119 um2) and Y (0.5542 um2) and the
       shifter's A (0.75 um2) and X (0.442 um2) with W x L and the contacted diffusion from
       the device sizes, and fails on a missing layer. In the routed block the flow's
       check_antennas finds 0 net and 0 pin violations at commit 77326e6 (the flow's
       report, not a signoff check).
   * - 21
     - The Verilog models had no supply ports, so a power-aware testbench could not connect
       VDDH, and a model read as an ordinary module let Yosys flatten the shifter into a
       wire.
     - serious
     - Supply ports under USE_POWER_PINS, each output x unless its power_down_function is
       false, and the docs say that models are read with read_verilog -lib.
     - ``tests/test_verilog_sim.py`` runs the committed models in Icarus Verilog with every
       supply low, high, z and x.
   * - 22
     - The lowest VDDL depends on the driver and the rate. With lift_inv_1 on VDDL driving A
       and 10 fF on X it is 0.176, 0.263 and 0.359 V at tt and 0.351, 0.443 and 0.508 V at
       ss, at 0.1, 1 and 10 MHz, against 0.136 and 0.285 V with an ideal ramp and 5 fF.
     - serious
     - The study states the driver, load and rate of every figure, sweeps the rate, and
       drives A from a library cell.
     - The study's tables. Not run yet: the study will run them.
   * - 23
     - At the slow corner a row cell drawn at L = 0.13 um is about twice as slow as one at
       Ln 0.3 um and Lp 0.2 um of the same widths (FO4 on the schematic, 6.1 against
       2.9 ns), and the lowest VDDL of a shifter driven from such a cell rises with it.
     - serious
     - Gate lengths of the row cells chosen by a sizing run at both corners.
     - The inverter bench beside sg13g2_inv_1 at both corners. Not run yet with new gate
       lengths: the resizing of lift_inv_1 and lift_nand2_1 will run it.
   * - 24
     - The engine accepted stick diagrams that break kit rules once abutted or standing
       alone: gate poly ending 0.075 um past the cell edge (Gat.b with a neighbour), a VDD
       tie outside a row cell's band (NW.e), a substrate tie by a neighbour's band overhang
       (NW.f), a tie too narrow for its contact (Cnt.c), and pSD clipped on a tie's right or
       top side. A tie exactly at its edge margin was refused by floating-point rounding.
     - serious
     - The engine refuses each of these, naming the rule, and compares margins on the grid.
       The three cells draw the same GDS as before.
     - ``tests/test_stick.py`` has a case just inside and one just outside each limit, at
       commit a7d0b0d.
   * - 25
     - At slow the static bench's 20 us states end long before the shifter's standby current
       settles, so mirror_idd_na reads 0.0423 nA on the schematic where the operating point
       gives 0.0114 nA.
     - minor
     - None yet. The figure errs high, and the locked limit (5 nA) is met either way.
     - ``tests/test_shifter_benches.py`` compares the bench with the operating point at both
       corners. The slow case is a listed miss (xfail) at commit a7d0b0d.

   * - 26
     - A tie cell of two cross-coupled devices (mp drives HI from LO, mn drives LO from HI)
       powers up wrong on a fast VDD ramp with a heavy load on HI and none on LO: mp's gate
       couples LO upwards, and at slow_0p54V_m40C HI reaches 90% of VDD only after 20.4 us
       with 100 fF on HI.
     - serious
     - A diode-connected NMOS on LO pulls it down above threshold and carries no current in
       the steady state. HI then settles in 6.89 us.
     - The binding rows tie_powerup and tie_powerup_lo, and the fault
       ``tests/faults/tie_without_diode.patch``, which fails tie_powerup, at commit
       3da9395.
   * - 27
     - ngspice's ``max()`` passes over a failed first argument, so the inverter bench's
       delay_ratio gave a number when lift_inv_1's or the kit's fall was never measured.
     - minor
     - Both kit benches add every delay at zero weight to the worse one, so a failed delay
       fails the ratio.
     - ``tests/test_nand2_compare.py`` fails a delay of each cell and input in turn, at
       commit 3da9395. No stand-in of ``tests/test_inv_compare.py`` fails one edge alone.
   * - 28
     - The characteriser wrote input pins in reverse order (B before A), which also reversed
       the Verilog ports, and gave a cell without inputs ``when : ""`` on its leakage.
     - minor
     - Inputs are written in the library's order, and a state without inputs has no
       condition.
     - ``tests/test_liberty_writer.py`` with the inputs declared in both orders, and on the
       committed views, at commit 3da9395.
   * - 29
     - At the slow corner (ss, -40 C, VDDL 0.54 V, VDDH 1.08 V) the extracted shifter rose in
       17.7 ns from rest but 25.8 ns in steady 100 kHz operation, took 106 fJ per conversion
       (135 fJ steady), and rose in 296 ns instead of 134 ns when A fell 100 ns before (27 ns
       input slew). Driven by lift_inv_1 with 10 fF on X it converted at 3 MHz but not at
       10 MHz. The cross pair fought for about 8 ns (113 of 131 fJ from VDDH), because NODE_A
       and NODE_B stop near P, and P recovers through MP1 in weak inversion.
     - serious
     - MP1 and MP2 at L = 2 um and MP4 and MP5 at L = 1 um, chosen by the sizing run on the
       extracted wiring, which ranks missed rows, the recent-edge ratio and the steady delay
       and energy at both corners. The cell is redrawn in its 19 sites.
     - The convert bench's steady and recent-edge figures and the rate bench, with rows of
       our own on steady energy (50 fJ), the recent-rise ratio (1.5) and 10 MHz at both
       corners, met in ``signoff run signoff/lift.toml`` at commit 1c5b4fb (at slow 7.97 ns
       and 40.5 fJ steady, a recent-rise ratio of 1.22, 20 MHz), where signoff arcs at slow
       passes too. signoff's logic check at slow, with A stepped every 19.5 ns, fails and is
       pending (``doc/shifter.rst``, Open points).
   * - 30
     - Random four-row blocks of our cells, run through the kit's DRC, failed pSD.b (0.22 um
       against 0.31 um) where lift_tap stands in the lower row against a shifter's VDDL end
       (the left end in R0, the right end in MY) and a row cell sits above the tap. The pSD
       over MP6 stops 0.22 um below the middle rail's line, the tap has none there, and the
       band pSD of the cell above started on that line. Two row cells that meet only at a
       corner, with taps beside them, touched at one point (pSD.a and pSD.b at zero).
     - serious
     - The band pSD of every row cell stops 0.155 um below the VDD edge, as the kit's cells
       do, so cells across a row line keep 0.31 um at any offset and the shifter's VDDL end
       keeps 0.375 um. lift_inv_1, lift_nand2_1 and lift_tie are redrawn, and the shifter is
       unchanged. The engine checks every cell's pSD near its side edges against any legal
       neighbour.
     - ``tests/test_stick.py`` has cases just inside and just outside each side-edge limit,
       and the three failing blocks, the mirrored case and the corner-only cases were drawn
       once from the GDS of commit dd1fe5f and run through the kit's DRC decks with
       signoff's options, with no pSD finding (a scratch probe, not committed). The routed
       block places a tap against the VDDL end of an R0 shifter and of an MY shifter, each
       with a row cell above it, and signoff routed DRC passes at commit 77326e6.
   * - 31
     - With one sg13g2_inv_1 input on LO, lift_tie at slow_0p54V_m40C brought HI to 90% of
       VDD 75.1 us after a 10 ps VDD ramp with 100 fF on HI (19.2 us with 10 fF), against the
       10 us row, while LO sat near 0.22 V. The inverter's PMOS couples LO towards VDD while
       VDD rises, and md at L = 0.13 um sinks that charge slowly near 0.2 V. The bench took LO
       open as the worst case.
     - serious
     - md is 0.52 um long and mp 0.30 um, because near threshold the longer devices carry
       more current. The cell stays four sites. The bench covers sixteen pairings of loads on
       HI and LO (nothing, 10 fF, 100 fF, one sg13g2_inv_1 input) at VDD ramps of 10 ps,
       1 us and 100 us, and the rows take the worst of them.
     - The rows tie_powerup and tie_powerup_lo at both corners and three ramps, at commit
       dd1fe5f, and the fault ``tests/faults/tie_without_diode.patch``, which still fails
       tie_powerup.

Wide Metal1 across an abutment
------------------------------

The library at commit d0341cd was run through a check outside the project, which reported
the case below as lift:abutment:rows_3.36um/M1.e. signoff's abutment check passed it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - lift_inv_1 beside a mirrored copy of itself. The two Y straps, 0.32 um wide over
       1.13 um and 0.09 um from the shared edge, face each other 0.18 um apart, under M1.e
       (0.22 um beside a line wider than 0.30 um over a run of more than 1.0 um). The kit's
       deck measures M1.e with a shielded separation, in which two wide lines facing each
       other are not reported.
     - serious
     - The strap is 0.29 um wide (x 1.03 to 1.32 um), so it is no wide line, and ends
       0.12 um from the edge. Size, pins and Via1 landings are unchanged. The Liberty's
       delays and slews of lift_inv_1 moved by 0.21% or less.
     - ``tests/test_wide_spacing.py`` measures every facing pair under M1.e and M2.e to
       M5.e, with every cell beside every other in each flip (a row cell beside a shifter in
       both of its rows) and every row cell over every other across a shared rail, and finds
       none at commit 8d617cb. It has cases just past
       each limit in both orders, and the earlier strap is a planted case that fails.

Open questions
--------------

These were outside the review and are taken up with the parts that raise them:

- power-up and power-down of the shifters, with VDDL at 0 V and VDDH up
- the latch cell, and its use of the six signal tracks

Three more were answered by the parts that raised them. pdngen places no via from a stripe
onto a cell's Metal2 VDDH pin, so the block's own script adds them, and the taps beside a
column of shifters keep every PMOS within 10 um of a tap of its own band piece
(``doc/block.rst``). A one-site fill between two shifter ends is clean in the kit's decks,
at exactly the NW.a width (``doc/cells.rst``, Fill cells).
