The routed block
================

The block ``lift_block`` is a small VDDL-domain design that places and routes every row cell
of the library with ORFS on the library's own site, and lifts its outputs to VDDH through
lift_shift_mirror_1. signoff's routed check runs the kit's DRC and an LVS on its GDS. It is
built by ``make block``, which ``make`` runs, and checked by ``make test``.

Design
------

The netlist ``block/lift_block.v`` is written from lift cells. ABC refuses a Liberty with
fewer than three mappable cell classes, and only lift_inv_1 and lift_nand2_1 map today, so
synthesis is skipped (``SYNTH_NETLIST_FILES``). The later cells (lift_nor2_1, lift_buf_2,
lift_dlhq_1 and lift_shift_cross_1) join this block when they land.

.. list-table::
   :header-rows: 1
   :widths: 12 12 50

   * - Port
     - Supply
     - Function
   * - a, b, s, c
     - VDD (VDDL)
     - inputs
   * - x_xor
     - VDDH
     - a XOR b, four lift_nand2_1
   * - x_mux
     - VDDH
     - b when s, else a (lift_inv_1 and three lift_nand2_1)
   * - x_c
     - VDDH
     - c through a lift_nand2_1 enabled by lift_tie's HI, then lift_inv_1
   * - x_id
     - VDDH
     - lift_tie's LO, a constant 0
   * - VDD, VSS, VDDH
     - supply
     - Metal4 pins of the grid (VDDH also on its Metal3 stripes)

The constraint file ``block/constraint.sdc`` bounds the ports against a 100 ns virtual
clock, with lift_inv_1 driving each input and 5 fF on each output. The block's timing is
not signed off. It is reported by the flow only.

Platform
--------

``make platform`` assembles ``build/platform`` from the kit's technology LEF, the library's
built LEF, typ Liberty and GDS, the sources in ``block/platform``, and the RC, layer map and
KLayout files of ORFS's IHP platform. Nothing of it is committed.

- Rows use LiftSite (0.48 by 3.36 um).
- Every layer from Metal1 to Metal5 has tracks 0.48 um apart in x (offset 0.24 um, on the
  cells' Via1 columns) and 0.42 um apart in y (offset 0.21 um), so six of the eight Metal1
  tracks of a row lie clear of both rails.
- Signals route on Metal2 to Metal4.
- The fill cells are lift_fill_1, lift_fill_2 and lift_fill_4, and the tap is lift_tap.

Floorplan
---------

The core is 40.32 by 26.88 um (84 sites by 8 rows) inside a 44.16 by 33.6 um die. The
script ``block/shifters.tcl`` runs after the floorplan and places the four shifters in one
column on rows 0, 2, 4 and 6, each starting on an even row, which has VSS at its bottom edge.
They are fixed before global placement, because the detailed placer does not match a
double-height cell's rails to its row (design review row 14). Three stand in R0. The fourth
stands in MY two sites further left, so that its VDDH bar has the same x as the others.

Two corners where three cells meet are placed on purpose, because signoff's abutment check
takes cells in pairs (design review row 30):

- a lift_tap against the VDDL end (left side) of the lowest R0 shifter, with lift_tie above
  the tap in the flipped row;
- a lift_tap against the VDDL end (right side) of the MY shifter, with lift_inv_1 above it.

``tapcell -distance 10`` then places lift_tap around the fixed cells. The shifter column
cuts the VDDL band of every row pair into a left and a right piece.

- The left pieces run from the core's edge to the column (14.88 um, or 13.92 um beside the
  MY shifter). Each holds a tap 9.6 um from the core's edge, and beside an R0 shifter also
  the VDDL tie of the shifter's end.
- The right pieces hold taps 4.8 um and 14.4 um from the column, and beside the MY shifter
  also the tap against its VDDL end.

No transistor is more than 10 um from a tap of its own band piece, against 20 um in LU.a.
The kit's DRC of the routed GDS checks LU.a and LU.b.

Power grid
----------

``block/pdn.tcl`` draws two grids.

- VDD and VSS: Metal1 followpins, joined by two pairs of 0.84 um Metal4 stripes that stay
  clear of the shifter column.
- VDDH: a 0.9 um Metal3 stripe across each shifter's Metal2 bar, above the middle rail so
  that it keeps clear of the VDD via stacks on that rail, and one 0.84 um Metal4 stripe over
  the column that joins the Metal3 stripes.

pdngen does not connect a grid to a pin of a standard cell (PDN-1041), and it trims stripes
that reach no pin of its own as floating. The VDDH stripes are therefore block pins on both
layers, and ``block/vddh.tcl`` runs after pdngen. It finds each shifter's VDDH bar in the
database, requires exactly one VDDH Metal3 stripe across it, and adds two Via2_YX cuts from
the bar to the stripe, as part of the VDDH special wire. These cuts are the only drawn
addition, so DRC and LVS see the whole VDDH connection.

Flow settings
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Setting
     - Reason
   * - ``DONT_BUFFER_PORTS = 1``, X nets dont_touch
     - The only buffers would run from VDDL and undo the shift (design review row 5).
   * - ``GPL_TIMING_DRIVEN = 0``, repair steps left out (``block/no_buffer.tcl``)
     - The resizer stops with RSZ-0022 when the library has no buffer. lift_buf_2 is not
       drawn yet.
   * - clock_tree_synthesis left out
     - The block has no clock, and CTS stops with RSZ-0110 when it finds no clock buffer.
   * - ``SKIP_REPAIR_TIE_FANOUT = 1``
     - lift_tie has both HI and LO, and the block uses each once.

Checks
------

``tests/test_block.py`` reads the routed DEF and netlist.

- Every lift_shift_mirror_1 starts on an even row, counted from the lowest, in orientation N
  or FN. Cases with a shifter on an odd row, flipped to FS, off any row, or with the rows
  listed top first, fail or pass as they should.
- Every output port is driven by one shifter's X and by nothing else. A netlist with two
  lift_inv_1 between a shifter and its port, as port buffering would leave it, fails.

signoff's routed check runs the kit's KLayout DRC and an LVS on the block's GDS, and checks
that each cell in it is the cell as drawn now.

Results
-------

The figures below come from ``make block`` at commit 77326e6, read from the flow's
``6_report.json`` and ``6_finish.rpt``, and signoff's routed check on that block.

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Figure
     - Value
   * - die, core
     - 44.16 by 33.6 um (1483.8 um\ :sup:`2`), 40.32 by 26.88 um (1083.8 um\ :sup:`2`)
   * - cells
     - 15 of the netlist (8 lift_nand2_1, 2 lift_inv_1, 1 lift_tie, 4 lift_shift_mirror_1),
       17 lift_tap (15 from tapcell, 2 at the VDDL ends)
   * - fill
     - 130 lift_fill_N
   * - utilisation
     - 33.9% (cells and taps over the core). Their 367.7 um\ :sup:`2` equals the sum of
       the cells' Liberty areas.
   * - routing
     - 0 violations after detailed routing, 0 antenna violations
   * - worst path at typ
     - b to x_xor, 4.34 ns, of which 1.85 ns in the shifter (setup slack 75.66 ns against the
       virtual clock). This is the flow's own report, and no check of signoff's.
   * - flow run time
     - 11 s in the flow's steps and 56 s for ``make block`` (platform, ORFS and its
       reports) on 8 cores, in ``.ci/run`` on a fresh clone of commit 77326e6
   * - signoff routed
     - pass, 10 of 10 items, in ``.ci/run`` on a fresh clone of commit 77326e6: every cell as
       drawn, no violation in the kit's KLayout decks, 91 devices match in LVS

