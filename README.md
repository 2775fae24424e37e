# keen-lift

keen-lift is a small standard-cell library for IHP SG13G2. Its central cell is an up level
shifter that takes a signal from a low supply (VDDL, down to a few hundred millivolts) to the
1.2 V core supply (VDDH): a current-mirror front end with a feedback PMOS, followed by a
cross-coupled stage. Around it the library holds the low-voltage cells that the shifter
serves, so that a VDDL domain can be synthesised, placed and routed and its outputs lifted to
VDDH.

Every cell is drawn by the project with klayout.db and the kit's SG13_dev PCells, from a
stick diagram under `cells/NAME/layout.py`. Schematics are written in Hdl21 under
`cells/NAME/schematic.py` and never derived from layout. In this library VDD is the low
supply on the Metal1 rails. VDDH is a separate Metal2 pin that only the shifters have.

## Cells

| Cell | Function | Size (sites of 0.48 um, row 3.36 um) | State |
| --- | --- | --- | --- |
| lift_inv_1 | Y = !A | 3 | drawn and characterised, signed off in drc, abutment, lvs, pex, lef, original, logic, liberty, arcs |
| lift_tap | ties NWell to VDD and substrate to VSS | 2 | drawn, signed off in drc, abutment, lvs, pex, lef, liberty |
| lift_shift_mirror_1 | X = A, VDDL in, VDDH out | 19, two rows high | drawn and characterised, signed off in drc, abutment, lvs, pex, lef, original, logic, liberty, arcs; its standby current and lowest VDDL meet the specification after extraction |

The other cells of release 1 (the rival shifter, nand2, nor2, buf, tie, latch and fill
cells) and the routed block are not built yet. Each is a row of `signoff/pending`.
`doc/cells.rst` describes the row template, the cells and their characterisation, and
`doc/shifter.rst` the shifter's circuit, sizing, layout, benches and planted faults.

## Tools

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off, configured in `signoff/lift.toml`. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item is on the pending list |
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | PCells, device models, DRC and LVS decks |
| KLayout, Magic, Netgen, ngspice 45 | called by `signoff` |
| Python 3.11 with venv, GNU make | the build |

The build makes two virtual environments from pinned lists: `.venv` (klayout, pytest) from
`requirements.txt`, and `.venv-hdl` (hdl21 7.0.0 and ihp-hdl21 7.0.0) from
`requirements-hdl.txt`. Both packages named in the plan are served, so nothing was
substituted.

## Set-up and test

On a fresh machine two commands do all set-up:

    make          # venvs, GDS, extraction, and the SPICE, LEF, Liberty and Verilog views under build/
    make test     # pytest, then signoff run signoff/lift.toml, whole

`make` characterises the netlists that `signoff extract` writes with
`keenlift/characterise.py`, running as many ngspice processes as `nproc` gives (set
`JOBS=N` to change it). The Verilog models take their function and specify delays from the
typ Liberty file. `make update-views` copies the views built under `build/views/` into
`views/`, which is committed. The `rebuilt` check of `signoff` compares the two, so a change to a cell is
committed together with its regenerated views. `.ci/run` runs the same commands from an
empty HOME, prints the time of each stage and then `signoff/pending`.

## Repository

| Path | Holds |
| --- | --- |
| `cells/NAME/` | schematic (Hdl21) and stick diagram of one cell family, and its sizing run (`make sizing` for the shifter) |
| `keenlift/` | row template, stick-to-layout engine, netlist and LEF writers, characteriser, Liberty writer and reader, Verilog writer |
| `views/` | committed views: spice, lef, lib, verilog |
| `benches/` | ngspice testbenches that signoff runs, and hand-written check decks |
| `signoff/` | `lift.toml`, the locked `lift.limits.toml`, and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs we wrote, `tests/fixtures/` files from elsewhere, `tests/faults/` the patches that signoff's faults check plants (each is redrawn with `make gds-FAMILY`) |
| `doc/` | engineering notes: cells, the shifter, design review |
