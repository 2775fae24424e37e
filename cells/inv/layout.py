from keenlift.stick import PolyContact, Stick, Strip, column_box

WN = 0.70
WP = 0.93

nmos = Strip("nmos", x=0.315, y=round(1.10 - WN, 3), w=WN, nets=["VSS", "A", "Y"])
pmos = Strip("pmos", x=0.315, y=1.84, w=WP, nets=["VDD", "A", "Y"])

CELLS = [
    Stick(
        name="lift_inv_1",
        sites=3,
        strips=[nmos, pmos],
        poly=[PolyContact("A", x=0.72, y=1.47)],
        pins={
            "A": [(0.10, 1.28, 0.85, 1.66)],
            "Y": [(1.03, 0.905, 1.32, 2.035), column_box(nmos, 1), column_box(pmos, 1)],
        },
    ),
]
