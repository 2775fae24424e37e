from keenlift.stick import PolyContact, Stick, Strip

WN = 0.78
WP = 0.52

# The series node has no contact, so that Y can run down over it to the NMOS drain.
nmos = Strip("nmos", x=0.24, y=round(1.18 - WN, 3), w=WN, nets=["VSS", "B", "stack", "A", "Y"], bare=(1,))
pmos = Strip("pmos", x=0.24, y=1.80, w=WP, nets=["VDD", "B", "Y", "A", "VDD"])

CELLS = [
    Stick(
        name="lift_nand2_1",
        sites=4,
        strips=[nmos, pmos],
        poly=[PolyContact("B", x=0.51, y=1.49), PolyContact("A", x=1.30, y=1.49)],
        pins={
            "A": [(1.17, 1.36, 1.825, 1.62)],
            "B": [(0.095, 1.36, 0.64, 1.62)],
            "Y": [(0.82, 0.92, 1.49, 1.18), (0.82, 0.92, 0.98, 1.80)],
        },
    ),
]
