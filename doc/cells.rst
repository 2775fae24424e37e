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
     - over the PMOS half, from 1.49 um to the top edge, edge to edge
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

Devices come from the kit's SG13_dev nmos and pmos PCells, one finger each, placed 0.51 um
apart where two gates share a diffusion, so that their contact columns coincide. The
engine flattens them and keeps Activ, GatPoly, Cont, Metal1, pSD and NWell. The PCells'
pin, text, HeatTrans and Substrate shapes are dropped, as the kit's own standard cells have
none of them.

lift_inv_1
----------

The inverter is three sites wide (1.44 um, 4.84 um\ :sup:`2`). Its gate is contacted
between the two diffusions, at the 0.72 um column on the 1.47 um track. Y is a strap on the
1.20 um column that joins both drains and reaches the 1.05, 1.47 and 1.89 um tracks.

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
waveform, was run once with ngspice at 0.70/0.93 um and gave 434.7 ps falling and 434.4 ps
rising, equal to the sizing run's figures.

Two sites (0.96 um) do not fit. A one-finger PCell has 0.81 um of Activ, and Act.b
(0.21 um) across the abutment leaves 0.105 um on each side, so one gate needs 1.02 um.
Sharing a diffusion with the neighbour is not possible with arbitrary neighbours.

The kit's sg13g2_inv_1 is 1.44 um by 3.78 um (5.44 um\ :sup:`2`) with Wn 0.74 um and
Wp 1.12 um. Delay and power beside it come with the Liberty files.

lift_tap
--------

The tap is two sites wide (0.96 um, 3.23 um\ :sup:`2`). It ties the NWell band to VDD with
an N+ Activ of 0.40 um by 0.32 um under the VDD rail and the substrate to VSS with a P+
Activ of the same size under the VSS rail, each with one contact. The N+ tie stays 0.24 um
inside the band's top edge (NW.e). The pSD of the P+ tie stops 0.155 um inside the cell
edges, because a neighbour's NMOS diffusion may lie 0.105 um from its edge, and its area
must reach pSD.k (0.25 um\ :sup:`2`). One site is too narrow, because the N+ tie would
have less than NW.e's 0.24 um of NWell around it. LEF gives the tap CLASS CORE WELLTAP.

Sign-off
--------

.. list-table:: ``signoff run signoff/lift.toml`` in ``.ci/run`` on a fresh clone at commit 0c2129b
   :header-rows: 1

   * - Cell
     - Area
     - drc, abutment, lvs, pex, lef
     - original
     - logic
   * - lift_inv_1
     - 4.8384 um\ :sup:`2`
     - pass
     - pass
     - pass at both corners
   * - lift_tap
     - 3.2256 um\ :sup:`2`
     - pass
     - not compared (no device)
     - no output to simulate
