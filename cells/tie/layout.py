from keenlift.stick import PolyContact, Stick, Strip

WN = 0.78
WP = 0.50

# The diode shares the VSS diffusion and has its gate in line with the PMOS gate.
nmos = Strip("nmos", x=0.24, y=round(1.18 - WN, 3), w=WN, nets=["VSS", "HI", "LO", "LO", "VSS"])
pmos = Strip("pmos", x=0.75, y=1.80, w=WP, nets=["HI", "LO", "VDD"])

CELLS = [
    Stick(
        name="lift_tie",
        sites=4,
        strips=[nmos, pmos],
        poly=[PolyContact("HI", x=0.51, y=1.49), PolyContact("LO", x=1.05, y=1.49)],
        pins={
            "HI": [(0.38, 1.36, 0.64, 1.80), (0.38, 1.80, 0.98, 2.46)],
            "LO": [(0.82, 1.36, 1.345, 1.62), (0.82, 1.00, 0.98, 1.36)],
        },
    ),
]
