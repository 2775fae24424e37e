Cells
=====

Row template
------------

Every row cell is drawn on one template, which ``keenlift/template.py`` holds. The row is
3.36 um tall, 11% lower than the kit's 3.78 um row, so a cell that needs as many sites as
the kit cell takes 11% less area.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Site
     - LiftSite, 0.48 um by 3.36 um, SYMMETRY Y
   * - Rails
     - Metal1, 0.44 um wide, centred on the cell edge: VSS at the bottom, VDD (the low
       supply) at the top
   * - Metal1 tracks
     - 0.42 um pitch at 0.21 um offset (0.21 to 3.15 um); the six from 0.63 to 2.73 um lie
       clear of the rails
   * - Via1 columns
     - 0.24 um plus a multiple of 0.48 um from the cell's left edge, so the block's Metal2
       tracks need an x offset of 0.24 um from a core origin on the 0.48 um grid
   * - NWell
     - one band from 1.49 um to the top edge, 0.07 um past each side edge
   * - pSD
     - over the PMOS half, from 1.49 um to 0.155 um below the top edge, edge to edge
   * - NMOS Activ
     - 0.105 um to 1.18 um, and 0.40 um to 1.10 um where a drain is contacted, because the
       PCell's Metal1 covers the whole diffusion and must keep 0.18 um from the VSS rail
   * - PMOS Activ
     - 1.80 um to 3.06 um, and 1.84 um to 2.96 um where a drain is contacted, at least
       0.24 um from the side edges
   * - Ties
     - only in lift_tap, drawn from Activ, Cont and Metal1 (no nBuLay)

Each pin is Metal1 and covers at least one Via1 landing (a column on a signal track) with
Via1's enclosure, 0.01 um on the sides and 0.05 um at the ends. The engine refuses a stick
diagram whose pin covers no landing, and marks the whole Metal1 of a labelled net as pin,
so that no OBS touches a pin of its own net.

The band's side overhang lets a row cell stand at a row end, or beside a shifter side that
has no VDDL band, without breaking the kit's NWell rules. A one-site cell alone has
0.48 um of NWell without it, under NW.a (0.62 um). The PMOS PCell draws its own NWell
0.31 um around Activ, which the engine keeps inside the overhang by holding PMOS Activ
0.24 um from the side edges. A shifter must keep its VDDH island 1.87 um, and its NMOS
Activ 0.38 um, from a side edge that has no band.

The band's pSD runs to both side edges, so that neighbours in a row share it, and stops
0.155 um, half of pSD.b, below the VDD edge, as the kit's cells stop theirs. Any two cells
then keep a full pSD.b across a row line, however they are offset, and so do two cells that
meet only at a corner. That corner occurs where a tap or a fill cell, which has no band pSD,
stands beside a row cell and below or above another. A shifter's VDDL end meets it too: the
pSD over MP6 ends 0.22 um below the middle rail's line, and with the band pSD of the row above
ending 0.155 um beyond that line the two keep 0.375 um. The engine checks the drawn pSD of
every cell against any legal neighbour. pSD that reaches a side edge must lie within the band
(1.49 um to 0.155 um below the VDD edge), any other pSD within 0.31 um of a side edge must
keep 0.155 um from it and 0.31 um from the band, and nothing comes within 0.155 um of the top
or bottom edge. signoff's abutment check takes cells in pairs, so none of its arrays holds the
three-cell corner. It is the block's routed DRC that covers it.

Ties follow the same wells. A VDD or VDDH tie lies 0.24 um inside an NWell of its net
(NW.e), and a substrate tie keeps 0.24 um from every NWell, the neighbours' overhangs
included (NW.f). A tie's Activ is at least 0.30 um each way, so that its contact keeps
Cnt.c. Gate poly ends 0.18 um past Activ and must stay 0.09 um, half of Gat.b, inside the
cell, so that two abutted cells keep the poly spacing.

Metal1 keeps 0.09 um, half of M1.b, from a side edge. Beside a line wider than 0.30 um over
a run of more than 1.0 um the space is 0.22 um (M1.e), so a wide line must keep 0.13 um
from a side edge, because a neighbour's Metal1 may stand 0.09 um beyond it. The kit's deck
measures M1.e with a shielded separation, under which two wide lines facing each other are
not reported, and signoff's abutment check passes such a pair. ``tests/test_wide_spacing.py``
measures every facing pair under M1.e and M2.e to M5.e, with every cell beside every other
in each flip (a row cell beside a shifter in both of the shifter's rows) and every row cell
over every other across a shared rail.

The pictures of this page are drawn from the GDS under ``build/gds`` by ``make pictures``.
lift_shift_mirror_1 is shown below, and ``doc/shifter.rst`` describes its layout.

.. image:: pictures/lift_shift_mirror_1.png
   :alt: Layout of lift_shift_mirror_1

Devices come from the kit's SG13_dev nmos and pmos PCells, one finger each. Where two gates
share a diffusion it is 0.38 um wide, so that their contact columns coincide (0.51 um gate
pitch at L = 0.13 um). Each gate of a strip may have a length of its own, and a width of
its own of 0.30 um or more. A narrower device then sits at one side of the strip, and the
diffusion between two widths is 0.41 um, so that the narrow gate's end cap keeps Gat.d from
the wider Activ. Only the wider device's contacts are drawn there, because the narrower
one's would sit 0.03 um off them. The engine flattens the devices and keeps Activ, GatPoly,
Cont, Metal1, pSD and NWell. The PCells' pin, text, HeatTrans and Substrate shapes are
dropped, as the kit's own standard cells have none of them.

lift_inv_1
----------

The inverter is three sites wide (1.44 um, 4.84 um\ :sup:`2`). Its gate is contacted
between the two diffusions, at the 0.72 um column on the 1.47 um track. Y is a strap on the
1.20 um column that joins both drains and reaches the 1.05, 1.47 and 1.89 um tracks. The
strap is 0.29 um wide and ends 0.12 um from the right edge, so that it is no wide line under
M1.e beside a mirrored copy of the cell.

.. image:: pictures/lift_inv_1.png
   :alt: Layout of lift_inv_1

.. list-table::
   :header-rows: 1

   * - Device
     - W
     - L
   * - NMOS
     - 0.70 um
     - 0.13 um
   * - PMOS
     - 0.93 um
     - 0.13 um

The sizes balance rise and fall at typ_0p60V_25C. The sizing run drives the inverter from
an identical one and loads it with four more (FO4), and for each NMOS width finds the PMOS
width, in 10 nm steps, whose rise and fall delays are nearest equal. We took the largest
NMOS width that the row allows, because its balanced PMOS width still fits the 1.12 um that
the row leaves for a contacted PMOS drain.

.. list-table:: ``python3 cells/inv/sizing.py --out build/sizing/inv --jobs 4`` at commit 0c2129b
   :header-rows: 1

   * - Wn
     - Wp
     - tpHL
     - tpLH
     - tpLH/tpHL
   * - 0.40 um
     - 0.53 um
     - 467.0 ps
     - 466.2 ps
     - 0.998
   * - 0.50 um
     - 0.65 um
     - 454.5 ps
     - 455.0 ps
     - 1.001
   * - 0.60 um
     - 0.79 um
     - 444.1 ps
     - 443.2 ps
     - 0.998
   * - 0.70 um
     - 0.93 um
     - 434.7 ps
     - 434.4 ps
     - 0.999

A second simulation, the flat deck ``benches/inv_fo4_check.sp`` with another input
waveform, gives 434.7 ps falling and 434.4 ps rising at 0.70/0.93 um, equal to the sizing
run's figures. It was run with ``ngspice -b`` at commit e6f043d, in a folder that holds the
deck and the kit's ``.spiceinit``, with ``PDK=ihp-sg13g2``.

Two sites (0.96 um) do not fit. A one-finger PCell has 0.81 um of Activ, and Act.b
(0.21 um) across the abutment leaves 0.105 um on each side, so one gate needs 1.02 um.
Sharing a diffusion with the neighbour is not possible with arbitrary neighbours.

The kit's sg13g2_inv_1 is 1.44 um by 3.78 um (5.44 um\ :sup:`2`) with Wn 0.74 um and
Wp 1.12 um. The next section sets the two side by side.

Beside sg13g2_inv_1
~~~~~~~~~~~~~~~~~~~

The testbench ``benches/inv_compare.sp`` drives both inverters from one straight ramp of
450 ps (20 to 80%) into 11 fF, which is four inputs of either cell. Both netlists are
extracted with parasitics, ours by ``signoff extract`` and the kit's by signoff itself.
Energy is drawn from the cell's own supply per output transition, the mean of one rise and
one fall, and holds the load's share. Leakage is the supply power, the mean of the two
input states. The ratios are stretch rows of ``signoff/lift.toml`` (delay_vs_kit,
energy_vs_kit, leakage_vs_kit).

``tests/test_inv_compare.py`` runs the bench's deck in CI on the extracted lift_inv_1 and
the kit's schematic netlist of sg13g2_inv_1, where signoff uses its own extraction of the
kit's layout. It checks both cells' energy against the supply integral of a separate deck
(2%), their leakage against a DC operating point (1%), and lift_inv_1's leakage against
the mean of the Liberty's two states (5%). The Liberty gives 9.77 pW against the bench's
9.66 pW at typ, because it books the gate leakage of the high input to VDD. Stand-in cells
with known edge delays check that delay_ratio takes each cell's worse edge, in all four
orders.

.. list-table:: ``signoff run signoff/lift.toml`` (bench inv) at commit 8d617cb
   :header-rows: 1

   * - Corner
     - Cell
     - tpHL
     - tpLH
     - Energy
     - Leakage
   * - typ_0p60V_25C
     - lift_inv_1
     - 676.3 ps
     - 671.3 ps
     - 2.409 fJ
     - 9.660 pW
   * - typ_0p60V_25C
     - sg13g2_inv_1
     - 657.1 ps
     - 605.5 ps
     - 2.442 fJ
     - 10.95 pW
   * - slow_0p54V_m40C
     - lift_inv_1
     - 5306 ps
     - 5507 ps
     - 1.968 fJ
     - 0.0333 pW
   * - slow_0p54V_m40C
     - sg13g2_inv_1
     - 4999 ps
     - 4518 ps
     - 1.999 fJ
     - 0.0410 pW

Worked out from the table, our inverter takes 1.4% (typ) and 1.5% (slow) less energy and
12 to 19% less leakage. Its worse edge, the fall at typ and the rise at slow, is 2.9% (typ)
and 10.2% (slow) slower than the kit cell's worse edge, which is the fall at both corners.
At typ the ratio therefore sets fall against fall, and the kit's wider PMOS (1.12 um
against 0.93 um) does not explain it. Our NMOS is 0.70 um against the kit's 0.74 um, but we
have not separated that from the wiring of the two layouts. At slow our rise is the worse
edge, 22% slower than the kit's rise, and there the narrower PMOS is the likely cause. The
delay row is missed and stays on the pending list.

lift_nand2_1
------------

The NAND is four sites wide (1.92 um, 6.45 um\ :sup:`2`), the kit's site count, so it meets
its area goal (6.46 um\ :sup:`2`). The NMOS stack runs VSS, B, the series node, A and Y
from left to right, so A switches the device next to the output as in the kit's cell. The
PMOS pair shares one VDD diffusion at each end and Y in the middle.

.. image:: pictures/lift_nand2_1.png
   :alt: Layout of lift_nand2_1

.. list-table::
   :header-rows: 1

   * - Device
     - W
     - L
   * - NMOS, A (at Y) and B (at VSS), in series
     - 0.78 um each
     - 0.13 um
   * - PMOS, A and B, in parallel
     - 0.52 um each
     - 0.13 um

The series node has no contact. The engine takes ``bare`` diffusions from a strip and cuts
the PCell's contacts and their Metal1 there, so that Y can run down from the PMOS drain
over the series node to the NMOS drain at the right end. With a contacted series node the Y
wire needs a horizontal leg between the two strips, and the gate contacts then no longer
fit between the diffusions of an 8-track row. The gate contacts sit on the 1.47 um track,
B beside its gate and A to the right of Y.

.. list-table::
   :header-rows: 1

   * - Pin
     - Via1 landings (column, track)
   * - A
     - 1.68 um, 1.47 um
   * - B
     - 0.24 um, 1.47 um
   * - Y
     - 1.20 um, 1.05 um

The NMOS width is the most that the row allows for a contacted drain (0.40 to 1.18 um),
because the series stack is the weak side of the cell. The sizing
run ``cells/nand2/sizing.py`` holds Wn there and sweeps Wp. Each point drives A, then B, from
a lift_inv_1 with the other input high, into four lift_nand2_1 inputs (FO4), and takes the
worse of the four delays. The run chooses at typ_0p60V_25C and reports slow_0p54V_m40C
beside it.

.. list-table:: ``python -m cells.nand2.sizing --jobs 2`` at commit 3da9395, schematic, Wn 0.78 um, worse of four delays in ps
   :header-rows: 1

   * - Wp
     - A fall, typ
     - A rise, typ
     - B fall, typ
     - B rise, typ
     - Worse, typ
     - Worse, slow
   * - 0.40 um
     - 569.5
     - 723.1
     - 615.2
     - 790.5
     - 790.5
     - 11972.2 (B rise)
   * - 0.48 um
     - 602.0
     - 644.0
     - 648.4
     - 696.0
     - 696.0
     - not run
   * - 0.50 um
     - 610.0
     - 628.8
     - 656.7
     - 677.9
     - 677.9
     - 9534.5 (B rise)
   * - 0.51 um
     - 614.1
     - 621.7
     - 660.8
     - 669.4
     - 669.4
     - not run
   * - 0.52 um (chosen)
     - 618.1
     - 614.9
     - 664.9
     - 661.4
     - 664.9
     - 9208.1 (B rise)
   * - 0.53 um
     - 622.1
     - 608.5
     - 669.1
     - 653.7
     - 669.1
     - not run
   * - 0.54 um
     - 626.2
     - 602.3
     - 673.2
     - 646.3
     - 673.2
     - not run
   * - 0.56 um
     - 634.2
     - 590.8
     - 681.5
     - 632.6
     - 681.5
     - not run
   * - 0.60 um
     - 650.3
     - 570.5
     - 697.9
     - 608.4
     - 697.9
     - 9633.5 (B fall)
   * - 0.80 um
     - 730.4
     - 505.6
     - 779.9
     - 530.8
     - 779.9
     - 10862.2 (B fall)
   * - 1.00 um
     - 810.0
     - 473.0
     - 861.3
     - 491.2
     - 861.3
     - 12081.8 (B fall)
   * - 1.16 um
     - 873.5
     - 458.2
     - 926.1
     - 472.9
     - 926.1
     - 13053.7 (B fall)

The run simulates 27 widths at typ (0.40 to 1.16 um in 0.10 um steps, then 10 nm steps
around the best) and the coarse widths and the choice at slow; the table shows twelve.

Before the size was fixed, five widths around the choice were drawn and extracted, and the
same bench ran on each extracted netlist (``--netlist``). The extracted cell is somewhat
faster than the schematic, but the best width is the same at both corners.

.. list-table:: Each width drawn and extracted in a scratch clone of commit 3da9395, then ``python -m cells.nand2.sizing --netlist``, worse of four delays in ps
   :header-rows: 1

   * - Wp
     - A fall, typ
     - A rise, typ
     - B fall, typ
     - B rise, typ
     - Worse, typ
     - Worse, slow
   * - 0.48 um
     - 602.3
     - 644.3
     - 627.4
     - 668.3
     - 668.3
     - 9871.7 (B rise)
   * - 0.50 um
     - 608.2
     - 626.2
     - 633.5
     - 648.6
     - 648.6
     - 9470.6 (B rise)
   * - 0.52 um (drawn)
     - 614.1
     - 609.7
     - 639.5
     - 630.6
     - 639.5
     - 9114.3 (B rise)
   * - 0.54 um
     - 620.1
     - 594.6
     - 645.6
     - 614.2
     - 645.6
     - 9180.8 (B fall)
   * - 0.56 um
     - 626.0
     - 580.8
     - 651.6
     - 599.2
     - 651.6
     - 9273.2 (B fall)

``tests/test_nand2_sizing.py`` checks that the run takes the worse of the four delays in
each position and the least worse delay with the table in either order, and that a
missing, repeated or garbled result fails.

Beside sg13g2_nand2_1
~~~~~~~~~~~~~~~~~~~~~

The testbench ``benches/nand2_compare.sp`` uses the inverter bench's ramp (450 ps, 20 to
80%) and load (11 fF). Each cell is switched through A with B high and through B with A
high, and each switching instance has a supply of its own. Energy is the mean over one rise
and one fall of Y for both inputs. Leakage is the mean over the four input states. The
kit's sg13g2_nand2_1 is 1.92 um by 3.78 um (7.26 um\ :sup:`2`) with Wn 0.74 um and Wp
1.12 um.

.. list-table:: ``signoff sim signoff/lift.toml nand2 --corner CORNER`` at commit 3da9395, both cells extracted
   :header-rows: 1

   * - Corner
     - Cell
     - A fall
     - A rise
     - B fall
     - B rise
     - Energy
     - Leakage
   * - typ_0p60V_25C
     - lift_nand2_1
     - 1019 ps
     - 1033 ps
     - 1073 ps
     - 1066 ps
     - 2.474 fJ
     - 7.883 pW
   * - typ_0p60V_25C
     - sg13g2_nand2_1
     - 1139 ps
     - 628 ps
     - 1194 ps
     - 639 ps
     - 2.655 fJ
     - 11.60 pW
   * - slow_0p54V_m40C
     - lift_nand2_1
     - 12133 ps
     - 11814 ps
     - 12328 ps
     - 12114 ps
     - 1.985 fJ
     - 0.0312 pW
   * - slow_0p54V_m40C
     - sg13g2_nand2_1
     - 14243 ps
     - 4785 ps
     - 14428 ps
     - 4861 ps
     - 2.141 fJ
     - 0.0774 pW

The kit cell is much faster to rise, with two 1.12 um PMOS, and slower to fall. On this
bench our worse edge, the fall from B, is 10.2% (typ) and 14.6% (slow) faster than the
kit's worse edge, also the fall from B (delay_ratio 0.898 and 0.854). Our cell takes 6.8%
and 7.3% less energy and 32% and 60% less leakage. The bench has no rows in
``signoff/lift.toml`` yet, so nothing gates on these ratios.

Which edge is worse depends on the load and the input edge. With a sg13g2_inv_1 driving the
switched input and four sg13g2_inv_1 inputs on Y, the rise from B is the worse edge at both
corners. The driver's own input has the bench's 450 ps ramp, and it gives the NAND a 120 to
130 ps edge at typ and 1.4 to 1.7 ns at slow (20 to 80%). The deck and its config were
written for this run only and are not committed.

.. list-table:: ``signoff sim`` with a scratch deck at commit f94bfdd (not committed), both cells extracted, sg13g2_inv_1 driver, four sg13g2_inv_1 loads, delay in ps
   :header-rows: 1

   * - Corner
     - A fall
     - A rise
     - B fall
     - B rise
   * - typ_0p60V_25C
     - 675.5
     - 710.8
     - 709.3
     - 734.0
   * - slow_0p54V_m40C
     - 9791
     - 10360
     - 9991
     - 10422

``tests/test_nand2_compare.py`` runs the deck in CI on the extracted lift_nand2_1 and the
kit's schematic netlist of sg13g2_nand2_1. It checks both cells' energy against the supply
integral of a separate deck (2%), their leakage against DC operating points (1%) and
lift_nand2_1's leakage against the mean of the Liberty's four states (5%). Stand-in cells
with known delays place each cell's worst delay in each of the four positions, and a
delay that is never measured must leave delay_ratio without a value. ngspice's ``max()``
passes over a failed first argument, so the deck adds every delay at zero weight to the
worst one. ``benches/inv_compare.sp`` now does the same.

Liberty figures of lift_nand2_1, from ``views/lib`` at commit 3da9395:

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance A, B
     - cell_rise and cell_fall from A at 1 ns and 4 fF
     - the same from B
     - Leakage, four states
   * - typ_0p60V_25C
     - 2.381 fF, 2.150 fF
     - 0.983 ns, 0.938 ns
     - 1.018 ns, 1.022 ns
     - 2.43 to 17.34 pW, largest with A and B high
   * - slow_0p54V_m40C
     - 2.286 fF, 2.025 fF
     - 6.42 ns, 6.58 ns
     - 6.68 ns, 6.85 ns
     - 0.030 to 0.057 pW, largest with A and B low

lift_tie
--------

The tie is one cell with both outputs, four sites wide (1.92 um, 6.45 um\ :sup:`2`), which
meets its area goal. The kit needs sg13g2_tiehi and sg13g2_tielo for the same, 7.26 um\
:sup:`2` each. No gate of the cell is tied to a rail. Each output is a drain, and each
device's gate is the other device's output.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain
     - Gate
     - Source
     - W/L
   * - mp
     - HI
     - LO
     - VDD
     - 0.50/0.30 um
   * - mn
     - LO
     - HI
     - VSS
     - 0.78/0.13 um
   * - md
     - LO
     - LO
     - VSS
     - 0.78/0.52 um

.. image:: pictures/lift_tie.png
   :alt: Layout of lift_tie

The cross-coupled pair alone has one DC state, HI at VDD and LO at VSS, because nothing but
mp pulls HI up and nothing but mn pulls LO down. It can still power up wrong. On a fast VDD
ramp mp's gate capacitance couples LO upwards, and an inverter input on LO couples it higher
still through that inverter's PMOS, on a slow ramp as well as a fast one. HI then rises only
on mp's subthreshold current, and at the slow corner it can stay low for tens of
microseconds. The diode md pulls LO down whenever it lies above the NMOS threshold, so the
pair settles sooner. In the steady state md has no voltage across it.

md and mp are long because near threshold the longer devices of this kit carry more current
at the same gate voltage. With 100 fF on HI and one sg13g2_inv_1 input on LO, HI reached 90%
of VDD 74.5 us after a 10 ps ramp at the slow corner with both at L = 0.13 um, 12.9 us with
md at 0.50 um, and 6.1 us with md at 0.52 um and mp at 0.30 um. Those were schematic runs of
a scratch sweep (not committed), and the extracted figures are below. md and mn share one
strip, and 0.52 um is the longest md beside a minimum mn within four sites. Four inverter
inputs on LO gave 9.0 us in the same sweep.

The bench ``benches/tie_powerup.sp`` ramps VDD from 0 with every node at 0. Sixteen ties
share the ramp, one for each pairing of loads on HI and LO: nothing, 10 fF, 100 fF or one
sg13g2_inv_1 input, whose own VDD is the ramp. The rows tie_powerup (HI at 90% of VDD within
10 us of the end of the ramp) and tie_powerup_lo (LO within 10% of VSS 20 us after it) of
``signoff/lift.toml`` take the latest HI and the highest LO of the sixteen, at ramps of 10 ps,
1 us and 100 us and at both corners. A pairing that never settles leaves the figure without a
value, so the row fails. The fault ``tests/faults/tie_without_diode.patch`` removes md from
the stick diagram and the schematic view, and must fail tie_powerup.

.. list-table:: HI at 90% of VDD after the end of the ramp, latest of the sixteen pairings, from ``signoff sim signoff/lift.toml tie --at ramp=10p,1u,100u`` at commit dd1fe5f, extracted
   :header-rows: 1

   * - VDD ramp
     - typ_0p60V_25C
     - slow_0p54V_m40C
   * - 10 ps
     - 0.067 us
     - 5.99 us
   * - 1 us
     - 0 (before the ramp ends)
     - 5.90 us
   * - 100 us
     - 0 (before the ramp ends)
     - 0 (before the ramp ends)

At the slow corner the latest pairing is 100 fF on HI with an inverter input on LO. LO ends
below 10\ :sup:`-6` of VDD in every case. The faults check of ``signoff run`` at the same
commit fails tie_powerup with md removed. In a scratch copy with that patch, the pairings
with 10 fF or 100 fF on HI and an inverter input on LO never brought HI to 90% within the
30 us window at slow, 10 ps, so the row has no value. The tie as drawn before md and mp were
lengthened (commit f94bfdd) also leaves the row without a value on this bench, because HI of
the 100 fF pairing with an inverter input on LO is still low at the end of the window.

The PMOS stands over md at the left of the cell, with VDD at its left end and HI at its right.
md's VSS diffusion is at the left edge, mn's at the right, and the two share LO in the middle.
One poly line joins md's and mp's gates at the LO contact on the 0.72 um column, and mn's gate
has its own contact at 1.41 um. HI lands at the 1.20 um column on the 2.31 um track and LO at
the 0.72 um column on the 1.05 and 1.47 um tracks.

The Liberty gives HI the function "1" and LO "0", with no arcs, one leakage_power group
without a condition (0.628 pW at typ, 0.0564 pW at slow), and dont_use. signoff's logic check simulates both
outputs. signoff runs no arc of the tie, so ``tests/test_characterised_figures.py`` compares
its leakage with a DC operating point of the extracted cell (2%) and checks both output
levels at both corners.

lift_tap
--------

The tap is two sites wide (0.96 um, 3.23 um\ :sup:`2`). It ties the NWell band to VDD with
an N+ Activ of 0.40 um by 0.32 um under the VDD rail and the substrate to VSS with a P+
Activ of the same size under the VSS rail, each with one contact. The N+ tie stays 0.24 um
inside the band's top edge (NW.e). The pSD of the P+ tie stops 0.155 um inside the cell
edges, because a neighbour's NMOS diffusion may lie 0.105 um from its edge, and its area
must reach pSD.k (0.25 um\ :sup:`2`). One site is too narrow, because the N+ tie would
have less than NW.e's 0.24 um of NWell around it. LEF gives the tap CLASS CORE WELLTAP.

.. image:: pictures/lift_tap.png
   :alt: Layout of lift_tap

Fill cells
----------

lift_fill_1, lift_fill_2 and lift_fill_4 close the gaps that placement leaves in a row, so
that the rails and the NWell band run on where no other cell stands. Each holds the two
rails and the band (1.49 um to the top edge, 0.07 um past each side edge) and nothing else.
There is no pSD, no tie and no device, so a fill never stands in for a tap. The LEF gives
the fills CLASS CORE SPACER, and the Liberty gives them dont_use and dont_touch, as it does
the tap. ``tests/test_stick.py`` checks that each drawn fill holds these shapes and no others.

.. image:: pictures/lift_fill_2.png
   :alt: Layout of lift_fill_2

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Kit cell
     - Area of the kit cell
   * - lift_fill_1
     - 0.48 by 3.36 um
     - 1.6128 um\ :sup:`2`
     - sg13g2_fill_1
     - 1.8144 um\ :sup:`2`
   * - lift_fill_2
     - 0.96 by 3.36 um
     - 3.2256 um\ :sup:`2`
     - sg13g2_fill_2
     - 3.6288 um\ :sup:`2`
   * - lift_fill_4
     - 1.92 by 3.36 um
     - 6.4512 um\ :sup:`2`
     - sg13g2_fill_4
     - 7.2576 um\ :sup:`2`

Without a fill, a one-site gap leaves 0.34 um between the bands on either side, under NW.b
(0.62 um). It also cuts the band, and LU.a of the kit's maximal deck measures its 20 um from
a tie inside one NWell piece, so PMOS beyond the gap lose the tap on the other side.

signoff's abutment check sets each fill beside every cell in pairs. The places below need
more than a pair, so ``tests/test_fill_places.py`` lays them out from ``build/gds`` with
``keenlift/arrange.py``, all in one GDS and 20 um apart, and runs the kit's main deck and its
maximal deck on it once, in flat mode on one thread with signoff's other options. Odd rows
are flipped, and each row has a tap, so that the latch-up rules see ties. The shifter's VDDL
end is its left end in R0 and its right end in MY. The last place is planted and must fail.

.. list-table:: ``python -m pytest -q tests/test_fill_places.py`` at commit 14c7af5, 22 passed in 24.4 s
   :header-rows: 1

   * - Place
     - Lower row, left to right
     - Rows above
     - Violations
   * - between two ends without a band
     - tap, shifter, lift_fill_1, shifter in MY, tap
     - tap, lift_fill_1, tap
     - none
   * - between two VDDL ends
     - tap, shifter in MY, lift_fill_1, shifter, tap
     - tap, lift_fill_1, tap
     - none
   * - between a VDDL end and an end without a band
     - tap, shifter, lift_fill_1, shifter, tap
     - tap, lift_fill_1, tap
     - none
   * - at row ends (three rows)
     - lift_fill_1, tap, lift_inv_1, lift_fill_1
     - lift_fill_2, tap, lift_nand2_1, lift_fill_2 in the second row, and lift_fill_4, tap,
       lift_inv_1, lift_fill_4 in the third
     - none
   * - beside an end without a band
     - tap, shifter, lift_fill_1, lift_inv_1, tap
     - tap, lift_fill_1, lift_nand2_1, tap
     - none
   * - at a row end beside an end without a band
     - tap, shifter, lift_fill_1
     - tap, lift_fill_1
     - none
   * - one-site gap between inverters, planted
     - tap, lift_inv_1, empty site, lift_inv_1, tap
     - tap, lift_inv_1, lift_nand2_1, tap
     - NW.b

No place is a listed miss. Between two ends without a band, and at a row end beside one,
the two fills form a band piece of their own, 0.62 um wide (NW.a) and 1.80 um from the VDDH
islands (NW.b1), both exactly at the limit. That piece is tied to nothing, which neither deck
flags, and it holds no PMOS for LU.a to judge. With the overhang taken off lift_fill_1 in a
scratch copy of ``build/gds`` at the same commit, those two places failed NW.a and the others
were unchanged. That copy and its run are not committed.

.. list-table:: ``signoff run signoff/lift.toml --only drc,abutment,lvs,pex,lef,original,logic,liberty,rebuilt -j 3`` at commit 14c7af5
   :header-rows: 1

   * - Check
     - Result for the fill cells
   * - drc, lef, liberty, rebuilt
     - pass
   * - lvs
     - pass, 0 devices and 2 ports
   * - pex
     - 0.154, 0.239 and 0.408 fF of wiring
   * - abutment
     - pass, with 105 junctions in 14 rows of 3.36 um and 31 in 10 rows of 6.72 um over all
       cells
   * - original
     - not compared, no device
   * - logic
     - not simulated, no output

Liberty
-------

``keenlift/characterise.py`` writes ``views/lib/lift_typ_0p60V_25C.lib`` and
``views/lib/lift_slow_0p54V_m40C.lib`` from the netlists that ``signoff extract`` writes,
with the kit's ``cornerMOSlv.lib`` at the corner's process section and temperature. Each
arc, input edge and side state is one ngspice process that runs the 49 table points in
turn (``alterparam`` and ``reset``), and ``-j N`` runs N such processes at once, each in a
folder of its own under ``build/char``. ``make`` characterises after extraction and writes
the Verilog models from the typ file.

The tables are NLDM, 7 input slews by 7 loads, with 50% delay and 20 to 80% slew
thresholds as in the kit. The input is a straight ramp whose 20 to 80% time is the index
value, which is also signoff's driver.

.. list-table::
   :header-rows: 1

   * - Index
     - Values
   * - Input slew
     - 0.04, 0.12, 0.35, 1, 3, 9, 27 ns
   * - Load, drive 1
     - 0.5, 1, 2, 4, 8, 16, 32 fF, multiplied by the cell's drive
   * - Constraints (latch)
     - 0.12, 1, 9 ns on both axes

The kit's slew index (0.019 to 2.5 ns) is made for its cells at 1.2 V and would not reach
our edges at 0.6 V, nor those of the slow corner (ss, 0.54 V, -40 C). One grid still
serves both corners, as in the kit. Its slews start below the fastest edge at typ (86 ps
from lift_inv_1 into 0.5 fF) and end above the slowest edge at slow that the loads allow
(18 ns from lift_inv_1 into 32 fF), with a factor of about three between points. The loads
start below one input (2.7 fF, A of lift_inv_1 at typ) and end at about twelve inputs,
which covers the block's nets. These three figures are from the Liberty files that
``python -m keenlift.characterise -j 8`` wrote at commit 2a68ca5. The largest index is the
pin's max_transition or max_capacitance.

.. list-table::
   :header-rows: 1

   * - Figure
     - How it is measured
   * - Delay, slew
     - from the input's 50% crossing to the output's, and the output's 20 to 80% time. The
       output is searched from the start of the ramp, so that a slow input gives a
       negative delay rather than a miss.
   * - Side state
     - every state of the other inputs that passes the edge is simulated, and each table
       point takes the slowest one, with its slew and energy
   * - Internal energy
     - energy from the supplies from the start of the ramp to the end of the window, less
       the final state's leakage over the window, and less the load's CV\ :sup:`2` where
       the output rises. An output fall gives back a little charge to VDD through the
       gate-drain capacitance, so fall_power can be slightly negative.
   * - Pin capacitance
     - charge drawn from the input source over the whole edge, over the swing, at the
       middle table point, the largest over all side states, not only the slowest one
   * - Leakage
     - DC power of every source in each input state, the gate leakage of high inputs
       included. cell_leakage_power is the largest state.

Every window ends at least two probe tails after its ramp. A probe tail is the time after
a ramp into the largest load until the output is within 1% of its rail and the supply
energy, less leakage, is within 2% of that load's CV\ :sup:`2` of its final value. The
energy term matters only for cells whose inner nodes keep moving after the output has
settled, such as the shifter. The first probe window is 4.5 us, and it is doubled, up to
six times, while the output has not settled or the energy still changes by more than half
the tolerance over the window's second half. A point fails if its output has not settled
within 2% of the rail, or if ngspice reports an error or stops early. A point with fewer
than eight simulator points on its 20 to 80% edge is run again for delay and slew alone,
in a window that ends two output tails after the ramp, with eight times as many steps, and
fails if it is still that coarse. Its energy and pin charge come from the whole window.
The transient runs with ``trtol=1 reltol=1e-4 chgtol=1e-16``, because the default charge
tolerance loses charge on the femtofarad nodes of a fast edge.

The pin capacitance and the energy are checked once against separate simulations in
``tests/test_characterised_figures.py``. At typ_0p60V_25C the capacitance of A is
2.708 fF against 2.708 fF from an AC sweep of the input bias (at 1 kHz, so that the
output follows and the Miller share is present), and at slow_0p54V_m40C it is 2.593 fF
against 2.573 fF. At the middle point of typ (1 ns, 4 fF) the rising output's
rise_power plus the load's CV\ :sup:`2` is 2.3123 fJ against 2.3124 fJ from ngspice's own
``integ`` measure of the supply current in a separate deck, and fall_power is -0.0987 fJ
against -0.0982 fJ. The test holds each edge to 5% of its own value, so a factor of two or
a change of sign in either rise_power or fall_power fails it. Doubling, zeroing and
negating lift_inv_1's fall_power in a copy of the typ Liberty each failed the test.

.. list-table:: Characterisation of lift_inv_1 and lift_tap at both corners, commit 2a68ca5
   :header-rows: 1

   * - Command
     - Time
   * - ``python -m keenlift.characterise -j 8``
     - 5.4 s
   * - ``python -m keenlift.characterise -j 2``
     - 9.9 s
   * - ``taskset -c 0,1 python -m keenlift.characterise -j 2``
     - 9.3 s

The three runs were made one after the other on an 8-core machine, and wrote the same
files. They hold one arc with two input edges at two corners, 196 table points, 8 probe runs
and 4 leakage states.

Level shifters
~~~~~~~~~~~~~~

Each signal pin belongs to one supply, the cell's first primary power pin unless
``pin_supplies`` in ``keenlift/library.py`` names another. lift_shift_mirror_1 has A on VDD
and X on VDDH. Every supply other than VSS gets a source at the corner's voltage, VDDH from
the corner's ``params`` (1.20 V at typ, 1.08 V at slow, the kit's own slow supply), and a
corner without it stops the run before any simulation. An input is driven to its own
supply, and the delay, slew and settling thresholds of each pin are shares of its own
supply. The pin capacitance is the charge over the input's swing.

Energy and leakage are kept per power pin. Each supply's energy loses its own share of the
final state's leakage, and the output's supply alone loses the load's CV\ :sup:`2`. The
gate leakage of a high input is booked to the supply that the input swings to. A cell with
one power pin gets one internal_power group and one leakage_power group per state, as
before. A cell with more gets one group per power pin, each with its related_pg_pin, and
cell_leakage_power is the largest state summed over the pins.

.. list-table:: Liberty of a level shifter
   :header-rows: 1

   * - Attribute
     - Where
     - Value
   * - ``voltage_map (VDDH, 1.2)``
     - library
     - the corner's vddh, 1.08 in the slow file
   * - ``is_level_shifter``, ``level_shifter_type``
     - cell
     - true, LH
   * - ``input_voltage_range``, ``output_voltage_range``
     - cell, and the data pin or output
     - lowest and highest value of the pin's supply over the corners, 0.54 to 0.6 V and
       1.08 to 1.2 V
   * - ``std_cell_main_rail``
     - pg_pin VDD
     - true, because the cell has two primary power pins and VDD is the row rail
   * - ``level_shifter_data_pin``
     - A
     - true
   * - ``related_power_pin``
     - A, X
     - VDD, VDDH (related_ground_pin VSS)
   * - ``power_down_function``
     - X
     - "!VDD + !VDDH + VSS", because X is not A while either supply is off
   * - ``internal_power``, ``leakage_power``
     - X, cell
     - one group per related_pg_pin, VDD and VDDH
   * - ``dont_use``
     - cell
     - true, so that synthesis never maps a buffer onto a shifter

Every output of every cell carries a power_down_function over its cell's power and ground
pins, "!VDD + VSS" on the row cells. The tap and the fill cells are dont_use and dont_touch,
and the tie is dont_use. A library that holds a shifter adds the VDDH voltage_map to the header. ``tests/test_shifter_delay.py``
characterises the shifter's schematic on a two by two grid at typ_0p60V_25C and compares
the 1 ns, 4 fF point with a deck written apart from the characteriser, to 1% for the
delays and 3% for the slews. Its two-point index starts the settling probe at 0.17 us instead
of the 4.5 us of the full index, so the test allows the probe five more doublings, because
the energy after a fall of the redrawn shifter settles over microseconds.

The shifter's tables below come from ``make JOBS=4 lib`` (``python -m keenlift.characterise
-j 4``, 179 s for all cells) at commit 1c5b4fb, on the netlist that ``signoff extract`` wrote
from the redrawn layout (MP1 and MP2 at L = 2 um, MP4 and MP5 at L = 1 um). signoff's rebuilt
check found them equal to the committed files. Some points of the shifter's tables were run
again at the finer step, and no point failed to settle. At slow the settling probe of the
fall needs the longest window the characteriser allows (288 us), and the energy drifted by
0.36 fJ over its second half, against a bound of 0.37 fJ, so a small change of the cell or
its wiring can make the characteriser stop there. OpenSTA 3.1.0 and Yosys 0.69 read both
libraries in signoff's liberty check without a warning.

.. list-table:: lift_shift_mirror_1, fastest and slowest table points, extracted, commit 1c5b4fb
   :header-rows: 1

   * - Corner
     - cell_rise
     - cell_fall
     - Leakage, A low and high (VDD plus VDDH)
   * - typ_0p60V_25C
     - 1.71 to 8.01 ns, 2.23 ns at 1 ns and 4 fF
     - 2.01 to 10.48 ns, 2.59 ns at 1 ns and 4 fF
     - 29.1 + 701.7 pW, 7.2 + 378.6 pW
   * - slow_0p54V_m40C
     - 4.39 to 23.57 ns, 5.04 ns at 1 ns and 4 fF
     - 4.53 to 22.5 ns, 5.16 ns at 1 ns and 4 fF
     - 0.29 + 11.55 pW, 0.30 + 5.34 pW

The cell drawn at commit 8a4ad8b, with the mirror at L = 1 um and the cross pair at 0.5 um,
rose in 16.9 to 134.5 ns at slow, and signoff's arcs check, which lets A fall 100 ns before
the rise, found its slowest rise later still. The redrawn cell passes the arcs check at both
corners, and an edge soon after the opposite one is slower than these tables
(``doc/shifter.rst``, Open points).

The shifter switches near the top of A's swing, so behind a real VDDL cell, whose edge has a
slow tail, its delay is longer than these tables give for a straight ramp of the same 20 to
80% time. The difference is largest at slow, and a path into a shifter is timed with margin
there.

The per-pin split is checked once in ``tests/test_shifter_energy.py`` against a separate
deck with the stimulus of ``benches/convert.sp`` (a 100 kHz square wave with 1 ns edges on
A, 5 fF on X) at the corner's VDDL. The Liberty's period energy is the rise_power and
fall_power of each pin at 0.6 ns and 5 fF, interpolated in the tables, plus the load's
CV\ :sup:`2` on VDDH and each pin's leakage over its half period. Per conversion (half a
period) the sum is within 5%, and each pin within 10%.

.. list-table:: Period energy by power pin, ``tests/test_shifter_energy.py`` on the tree of commit 8a4ad8b
   :header-rows: 1

   * - Corner
     - VDD, Liberty
     - VDD, deck
     - VDDH, Liberty
     - VDDH, deck
   * - typ_0p60V_25C
     - 2.25 fJ
     - 2.24 fJ
     - 79.2 fJ
     - 80.1 fJ
   * - slow_0p54V_m40C
     - 1.60 fJ
     - 1.66 fJ
     - 178.4 fJ
     - 210.2 fJ
   * - typ_0p60V_25C, redrawn, commit 1c5b4fb
     - 2.31 fJ
     - 2.26 fJ
     - 95.9 fJ
     - 97.4 fJ
   * - slow_0p54V_m40C, redrawn, commit 1c5b4fb
     - 1.63 fJ
     - 1.68 fJ
     - 69.8 fJ
     - 80.8 fJ

At typ the redrawn cell's energy per conversion is 49.1 fJ from the Liberty against 49.8 fJ
from the deck, and the convert bench reports the same 49.8 fJ. At slow the deck takes 16%
more from VDDH than the Liberty gives (15% on the cell of commit 8a4ad8b), and the test case
is a listed miss. The deck's fall comes 5 us after a rise, and the Liberty's runs start from
rest (``doc/shifter.rst``, Open points).

LEF
---

``keenlift/lef.py`` writes each cell's LEF from its GDS: size, site, symmetry, pins on
their labelled Metal1 (VDDH on Metal2) and the rest of the metal as obstructions. Each
signal pin also gets ANTENNAMODEL OXIDE1, as the kit's LEF has it. An input gets
ANTENNAGATEAREA, the GatPoly over Activ of every gate on its net, and an output gets
ANTENNADIFFAREA, the source and drain Activ on its net. The nets come from the drawn
Activ, GatPoly, Cont, Metal1, Via1 and Metal2, and a signal pin that reaches no gate or no
diffusion stops the writer.

.. list-table:: Antenna areas in the LEF, and the hand calculation in ``tests/test_lef.py``
   :header-rows: 1

   * - Pin
     - LEF
     - Hand calculation
   * - lift_inv_1 A, gate
     - 0.2119 um\ :sup:`2`
     - 0.13 x 0.70 + 0.13 x 0.93
   * - lift_inv_1 Y, diffusion
     - 0.5542 um\ :sup:`2`
     - 0.34 x 0.70 + 0.34 x 0.93
   * - lift_shift_mirror_1 A, gate
     - 0.75 um\ :sup:`2`
     - 0.30 x 0.50 (MN5) + 1.00 x 0.30 (MP6) + 1.00 x 0.30 (MN1)
   * - lift_shift_mirror_1 X, diffusion
     - 0.442 um\ :sup:`2`
     - 0.34 x 0.50 (MN6) + 0.34 x 0.80 (MP7)

Verilog models
--------------

``keenlift/verilog.py`` writes one gate-level model per cell from the typ Liberty file,
with the function of each output and specify delays from the middle of its tables. A
model is read with ``read_verilog -lib`` in synthesis, so that Yosys keeps the cell as a
black box instead of flattening it (a shifter would become a wire). With
``USE_POWER_PINS`` defined, the model has VDD and VSS ports, and VDDH on a shifter, and
each output is x unless its power_down_function is false, that is while a supply is low,
high-impedance or unknown. ``tests/test_verilog_sim.py`` runs the models in Icarus Verilog
with each supply low, high, z and x in turn.

``tests/test_synth_dont_use.py`` maps a design that needs a buffer with Yosys and ABC on
the typ Liberty and finds no shifter in the result. ABC refuses a library of fewer than
three cell classes, so the test adds larger stand-in cells to a copy of the Liberty. With
dont_use taken off the shifter in that copy, the shifter is mapped as the buffer, so the
test catches a missing dont_use.

Sign-off
--------

.. list-table:: ``signoff run signoff/lift.toml`` in ``.ci/run`` on a fresh clone at commit 8a4ad8b
   :header-rows: 1

   * - Cell
     - Area
     - drc, abutment, lvs, pex, lef
     - original
     - logic, liberty, arcs
   * - lift_inv_1
     - 4.8384 um\ :sup:`2`
     - pass
     - pass
     - pass at both corners
   * - lift_tap
     - 3.2256 um\ :sup:`2`
     - pass
     - not compared (no device)
     - liberty passes; no output to simulate, no arc
   * - lift_shift_mirror_1
     - 61.2864 um\ :sup:`2`
     - pass (abutment in the double-height rows)
     - pass
     - at commit 8a4ad8b logic and liberty passed at both corners, and arcs at typ, with one
       slow point pending (the rise from a 27 ns edge). Redrawn, at commit 1c5b4fb, liberty
       and arcs pass at both corners and logic at typ. Logic at slow fails and is pending,
       because a fall 19.5 ns after a rise takes 23 ns (``doc/shifter.rst``, Open points).

The views' rebuilt check passes for the SPICE, LEF, Liberty and Verilog files.
