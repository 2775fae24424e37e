from cells.shift_mirror.circuit import NAME, SIZES
from keenlift.stick import PolyContact, Stick, Strip, Tie, Well, column_box


def size(device):
    width, length = SIZES[device]
    return {"w": width / 1000, "l": length / 1000}


# FLOORPLAN
# Two rows: VSS at 0 and 6.72 um, VDD across the middle. The VDDL piece with the input
# inverter sits at the left edge, the VDDH island in the middle, NMOS in the strips
# beside it. The input pair and the mirror's drains lie above the middle rail, the
# latch and the output below it. A and IN_NOT cross the rail in poly, the mirror gate P
# lies under it, and Z and ZB cross in two short Metal2 jumpers at the right.
SITES = 19
BAND = Well("VDD", (-0.07, 1.49, 1.53, 5.23))
ISLAND = Well("VDDH", (3.33, 0.94, 7.25, 5.78))

# INPUT INVERTER (lower left, on VDDL)
mp6 = Strip("pmos", x=0.24, y=1.84, nets=["VDD", "A", "IN_NOT"], **size("mp6"))
mn5 = Strip("nmos", x=0.24, y=0.80, nets=["VSS", "A", "IN_NOT"], **size("mn5"))

# INPUT PAIR (upper left, sources on the top VSS rail)
mn2 = Strip("nmos", x=0.27, y=5.635, nets=["NODE_A", "IN_NOT", "VSS"], rotated=True, **size("mn2"))
mn1 = Strip("nmos", x=2.02, y=5.635, nets=["NODE_B", "A", "VSS"], rotated=True, **size("mn1"))

# MIRROR (gates across the middle rail, sources below it)
mp2 = Strip("pmos", x=3.64, y=2.52, nets=["VDDH", "P", "NODE_A"], rotated=True, **size("mp2"))
mp1 = Strip("pmos", x=5.85, y=2.52, nets=["VDDH", "P", "P"], rotated=True, **size("mp1"))
mp3 = Strip("pmos", x=6.35, y=4.41, nets=["P", "NODE_A", "NODE_B"], rotated=True, **size("mp3"))

# SECOND STAGE AND OUTPUT
mn3_mn4 = Strip("nmos", x=7.70, y=4.30, nets=["ZB", "NODE_A", "VSS", "NODE_B", "Z"], rotated=True,
                **size("mn3"))
latch = Strip("pmos", x=4.76, y=1.60, nets=["ZB", "Z", "VDDH", "ZB", "Z"], **size("mp4"))
mp7 = Strip("pmos", x=3.64, y=1.25, nets=["VDDH", "ZB", "X"], **size("mp7"))
mn6 = Strip("nmos", x=7.70, y=0.105, nets=["VSS", "ZB", "X"], rotated=True, **size("mn6"))

CELLS = [
    Stick(
        name=NAME,
        sites=SITES,
        rows=2,
        wells=[BAND, ISLAND],
        strips=[mp6, mn5, mn2, mn1, mp2, mp1, mp3, mn3_mn4, latch, mp7, mn6],
        ties=[Tie("VDD", (0.30, 3.19, 1.20, 3.53)), Tie("VDDH", (3.80, 4.45, 4.60, 4.79), rail=False)],
        implants=[(0.0, 1.49, 1.40, 3.14), (3.33, 0.94, 7.25, 4.38)],
        poly=[
            PolyContact("A", 0.73, 1.45),
            PolyContact("IN_NOT", 1.44, 1.93, on_wire=True),
            PolyContact("P", 7.07, 3.89, on_wire=True),
            PolyContact("NODE_A", 5.87, 4.815),
            PolyContact("NODE_B", 7.39, 5.47),
            PolyContact("ZB", 8.635, 1.065, on_wire=True),
            PolyContact("ZB", 4.91, 1.065, on_wire=True),
            PolyContact("Z", 6.90, 2.25, on_wire=True),
        ],
        poly_wires=[
            (0.88, 1.30, 1.95, 1.60),  # A to MN1
            (1.77, 1.30, 1.95, 6.275),
            (1.34, 1.78, 1.52, 6.275),  # IN_NOT to MN2
            (6.92, 3.70, 7.22, 3.90),  # P pad to the mirror gate
            (7.00, 4.75, 7.55, 4.88),  # NODE_A to MN3
            (5.13, 2.185, 7.05, 2.315),  # Z to MP4
            (5.13, 1.95, 5.63, 2.315),
            (3.98, 1.00, 8.70, 1.13),  # ZB to MP7, MP5 and MN6
            (6.07, 1.10, 6.57, 1.55),
            (8.57, 0.445, 8.70, 1.13),
            (8.20, 0.445, 8.70, 0.575),
        ],
        straps={
            "VSS": [(0.31, 0.0, 0.47, 0.90), (8.20, 5.05, 9.01, 5.21), (8.85, 5.05, 9.01, 6.60)],
            "VDD": [(0.31, 2.70, 0.47, 3.36)],
            "IN_NOT": [(1.04, 0.80, 1.35, 2.06), (1.31, 1.80, 1.57, 2.06)],
            "NODE_A": [(0.80, 3.97, 3.70, 4.13), (0.80, 3.97, 0.96, 5.80), (5.40, 3.97, 5.64, 4.945),
                       (5.40, 4.685, 6.00, 4.945)],
            "NODE_B": [(2.40, 5.30, 7.52, 5.46), (2.40, 5.30, 2.70, 5.80),
                       (6.35, 4.99, 6.85, 5.46)],  # MP3's drain
            "P": [(6.80, 3.97, 7.20, 4.13), (6.45, 4.10, 6.75, 4.50)],
            "VDDH": [(5.60, 2.59, 5.90, 2.75), (3.71, 2.52, 4.24, 2.82), (3.71, 1.90, 3.87, 2.65),
                     (5.77, 1.80, 5.93, 2.65)],
            "ZB": [(8.20, 4.34, 9.03, 4.56), (4.83, 1.00, 4.99, 1.88), (8.50, 0.935, 9.03, 1.195)],
            "Z": [(8.20, 5.70, 8.55, 5.92), (6.71, 1.80, 6.87, 2.38), (6.66, 2.14, 8.55, 2.36)],
        },
        pins={
            "A": [(0.10, 1.28, 0.86, 1.66)],
            "X": [(7.60, 0.515, 8.20, 0.805), (4.22, 0.55, 7.70, 0.71), (4.22, 0.55, 4.38, 1.40)],
        },
        metal2={"VDDH": [(3.93, 2.45, 4.23, 4.85)], "Z": [(8.30, 2.10, 8.50, 5.96)],
                "ZB": [(8.78, 0.92, 8.98, 4.60)]},
        vias={"VDDH": [(4.08, 2.67), (4.08, 4.62)], "Z": [(8.40, 2.25), (8.40, 5.81)],
              "ZB": [(8.88, 1.065), (8.88, 4.45)]},
    ),
]
