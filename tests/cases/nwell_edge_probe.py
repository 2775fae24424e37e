"""Draw a four-site cell with two parallel PMOS fingers, with and without NWell side overhang."""
import sys
from pathlib import Path

from keenlift import layout, template
from keenlift.stick import PolyContact, Stick, Strip

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/probe/nwell_edge")

nmos = Strip("nmos", x=0.30, y=0.40, w=0.70, nets=["VSS", "A", "n1", "B", "Y"])
pmos = Strip("pmos", x=0.30, y=1.84, w=0.93, nets=["Y", "A", "VDD", "B", "Y"])
stick = Stick(name="lift_probe_nand2", sites=4, strips=[nmos, pmos],
              poly=[PolyContact("A", 0.705, 1.47), PolyContact("B", 1.215, 1.47)])

for overhang in (0.0, 0.07):
    template.NWELL_SIDE_OVERHANG = overhang
    print(layout.build(stick, out / f"overhang_{round(overhang * 1000)}nm"))

fill = Stick(name="lift_probe_fill_1", sites=1)
for overhang in (0.0, 0.07):
    template.NWELL_SIDE_OVERHANG = overhang
    print(layout.build(fill, out / f"overhang_{round(overhang * 1000)}nm"))
