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

.. list-table:: ``signoff run signoff/lift.toml --only spec`` (bench inv) at commit 2a68ca5
   :header-rows: 1

   * - Corner
     - Cell
     - tpHL
     - tpLH
     - Energy
     - Leakage
   * - typ_0p60V_25C
     - lift_inv_1
     - 676.4 ps
     - 671.4 ps
     - 2.410 fJ
     - 9.660 pW
   * - typ_0p60V_25C
     - sg13g2_inv_1
     - 657.1 ps
     - 605.5 ps
     - 2.442 fJ
     - 10.95 pW
   * - slow_0p54V_m40C
     - lift_inv_1
     - 5308 ps
     - 5508 ps
     - 1.969 fJ
     - 0.0333 pW
   * - slow_0p54V_m40C
     - sg13g2_inv_1
     - 4999 ps
     - 4518 ps
     - 1.999 fJ
     - 0.0410 pW

Our inverter takes 1.3% less energy and 12 to 19% less leakage, and is 2.9% (typ) and
10.2% (slow) slower on its worse edge, the rise. The kit's wider PMOS (1.12 um against
0.93 um) is the reason, and at the slow corner the PMOS is the weaker device. The delay
row is missed and stays on the pending list. A second, separately written deck with a
pulse source, a 0.5 ps step and its own crossing search in Python gave the same four
delays at both corners to 0.1 ps.

lift_tap
--------

The tap is two sites wide (0.96 um, 3.23 um\ :sup:`2`). It ties the NWell band to VDD with
an N+ Activ of 0.40 um by 0.32 um under the VDD rail and the substrate to VSS with a P+
Activ of the same size under the VSS rail, each with one contact. The N+ tie stays 0.24 um
inside the band's top edge (NW.e). The pSD of the P+ tie stops 0.155 um inside the cell
edges, because a neighbour's NMOS diffusion may lie 0.105 um from its edge, and its area
must reach pSD.k (0.25 um\ :sup:`2`). One site is too narrow, because the N+ tie would
have less than NW.e's 0.24 um of NWell around it. LEF gives the tap CLASS CORE WELLTAP.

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

At 0.6 V the cells are about 17 times slower than the kit's at 1.2 V, and the slow corner
(ss, 0.54 V, -40 C) is another eleven times slower than typ, so the kit's slew index
(0.019 to 2.5 ns) would not reach our edges. One grid still serves both corners, as in the
kit. Its slews start below the fastest edge at typ (86 ps from lift_inv_1 into 0.5 fF) and
end above the slowest edge at slow that the loads allow (18 ns from a drive-1 cell into
32 fF), with a factor of about three between points. The loads start below one input
(2.7 fF) and end at twelve inputs, which covers the block's nets. The largest index is the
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
       middle table point, the larger over side states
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
The transient runs with ``trtol=1 reltol=1e-4 chgtol=1e-16``, because with the default
charge tolerance the slew of a fast edge into 0.5 fF was 12% long.

The pin capacitance and the energy are checked once against separate simulations in
``tests/test_characterised_figures.py``. At typ_0p60V_25C the capacitance of A is
2.708 fF against 2.708 fF from an AC sweep of the input bias (at 1 kHz, so that the
output follows and the Miller share is present), and at slow_0p54V_m40C it is 2.593 fF
against 2.573 fF. At the middle point of typ (1 ns, 4 fF) the rising output's
rise_power plus the load's CV\ :sup:`2` is 2.3123 fJ against 2.3124 fJ from ngspice's own
``integ`` measure of the supply current in a separate deck, and fall_power is -0.0987 fJ
against -0.0982 fJ. The test allows 5% of the rising edge's energy, which a swapped edge or
a factor of two in the internal energy exceeds.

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
``params = {vddh = 1.20}``, and a corner without it stops the run before any simulation. An
input is driven to its own supply, and the delay, slew and settling thresholds of each pin
are shares of its own supply. The load's CV\ :sup:`2` is taken at the output's supply, the
pin capacitance is the charge over the input's swing, and energy and leakage add up every
source.

.. list-table:: Liberty of a level shifter
   :header-rows: 1

   * - Attribute
     - Where
     - Value
   * - ``voltage_map (VDDH, 1.2)``
     - library
     - the corner's vddh
   * - ``is_level_shifter``, ``level_shifter_type``
     - cell
     - true, LH
   * - ``input_voltage_range``, ``output_voltage_range``
     - cell, and the data pin or output
     - lowest and highest value of the pin's supply over the corners, 0.54 to 0.6 V and
       1.2 to 1.2 V
   * - ``std_cell_main_rail``
     - pg_pin VDD
     - true, because the cell has two primary power pins and VDD is the row rail
   * - ``level_shifter_data_pin``
     - A
     - true
   * - ``related_power_pin``
     - A, X
     - VDD, VDDH (related_ground_pin VSS)

The inverter's and the tap's groups do not change, and a library that holds a shifter only
adds the VDDH voltage_map to the header. ``tests/test_shifter_delay.py`` characterises the
shifter's schematic on a two by two grid at typ_0p60V_25C and compares the 1 ns, 4 fF point
with a deck written by hand, to 1% for the delays and 3% for the slews.

The shifter's tables below come from the characterisation in ``.ci/run`` on a fresh clone
at commit 2821cfa (all three cells, ``-j 8``, 95 s), on the netlist that ``signoff extract``
wrote from the layout. signoff's rebuilt check found them equal to the committed files. Some points of the shifter's tables were run again at the finer step, and no point
failed to settle. Before the layout existed,
a run with the schematic standing in for the extracted netlist showed that the inverter's
and the tap's groups come out equal to the committed files, and that OpenSTA 3.1.0 and
Yosys 0.69 read both libraries without a warning.

.. list-table:: lift_shift_mirror_1, fastest and slowest table points, extracted
   :header-rows: 1

   * - Corner
     - cell_rise
     - cell_fall
     - Leakage, A low and high
   * - typ_0p60V_25C
     - 1.48 to 6.43 ns, 1.97 ns at 1 ns and 4 fF
     - 1.35 to 9.75 ns, 1.90 ns at 1 ns and 4 fF
     - 745 pW, 388 pW
   * - slow_0p54V_m40C
     - 4.62 to 36.0 ns, 5.17 ns at 1 ns and 4 fF
     - 3.52 to 21.3 ns, 4.10 ns at 1 ns and 4 fF
     - 22.4 pW, 8.31 pW

Sign-off
--------

.. list-table:: ``signoff run signoff/lift.toml`` in ``.ci/run`` on a fresh clone at commit 2821cfa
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
     - pass at both corners

The views' rebuilt check passes for the SPICE, LEF, Liberty and Verilog files.
