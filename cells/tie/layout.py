from keenlift.stick import PolyContact, Stick, Strip

WN = 0.78
WP = 0.50

# The diode md shares the VSS diffusion and has its long gate in line with the PMOS gate.
nmos = Strip("nmos", x=0.105, y=round(1.18 - WN, 3), w=WN, nets=["VSS", "LO", "LO", "HI", "VSS"], l=(0.52, 0.13))
pmos = Strip("pmos", x=0.24, y=1.80, w=WP, nets=["VDD", "LO", "HI"], l=0.30)

CELLS = [
    Stick(
        name="lift_tie",
        sites=4,
        strips=[nmos, pmos],
        poly=[PolyContact("LO", x=0.70, y=1.49), PolyContact("HI", x=1.41, y=1.49)],
        pins={
            "HI": [(1.28, 1.36, 1.54, 1.80), (0.95, 1.80, 1.54, 2.46)],
            "LO": [(0.57, 0.92, 0.83, 1.62), (0.57, 0.92, 1.235, 1.18)],
        },
    ),
]
