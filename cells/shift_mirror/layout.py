from cells.shift_mirror.circuit import NAME, SIZES
from keenlift.stick import PolyContact, Stick, StickError, Strip, Tie, Well, column_box


def size(device):
    width, length = SIZES[device]
    return {"w": width / 1000, "l": length / 1000}


def um(value):
    return round(value, 3)


# LENGTHS
# Outside these lengths a kit rule breaks (MP3's end cap above MP1, the cross pair past the
# island margin, the VDDH straps beside the tie), so the drawing stops there instead of
# going to DRC.
MIRROR = (1.5, 2.28)
CROSS = (0.75, 1.06)
for device, (shortest, longest) in (("mp1", MIRROR), ("mp2", MIRROR), ("mp4", CROSS), ("mp5", CROSS)):
    if not shortest <= size(device)["l"] <= longest:
        raise StickError(f"{NAME}: {device} has L {size(device)['l']} um; the floorplan holds {shortest} to "
                         f"{longest} um")


# FLOORPLAN
# Two rows: VSS at 0 and 6.72 um, VDD across the middle. The VDDL piece with the input
# inverter sits at the left edge, the VDDH island in the middle, NMOS in the strips beside
# it. In the island the cross pair lies along the bottom, the mirror stands on it with its
# gates under the middle rail, and MP3 sits on top of MP1. MP7 shares MP2's source.
SITES = 19
BAND = Well("VDD", (-0.07, 1.49, 1.53, 5.23))
ISLAND = Well("VDDH", (3.33, 0.94, 7.25, 5.78))
LEFT, FLOOR = 3.64, 1.25  # PMOS Activ, 0.31 um inside the island

# INPUT INVERTER (lower left, on VDDL)
mp6 = Strip("pmos", x=0.24, y=1.84, nets=["VDD", "A", "IN_NOT"], **size("mp6"))
mn5 = Strip("nmos", x=0.24, y=0.80, nets=["VSS", "A", "IN_NOT"], **size("mn5"))

# INPUT PAIR (upper left, sources on the top VSS rail)
mn2 = Strip("nmos", x=0.27, y=5.635, nets=["NODE_A", "IN_NOT", "VSS"], rotated=True, **size("mn2"))
mn1 = Strip("nmos", x=2.02, y=5.635, nets=["NODE_B", "A", "VSS"], rotated=True, **size("mn1"))

# CROSS PAIR (island floor)
cross = Strip("pmos", x=LEFT, y=FLOOR, w=size("mp4")["w"], l=(size("mp4")["l"], size("mp5")["l"]),
              nets=["ZB", "Z", "VDDH", "ZB", "Z"])
z_gate, zb_gate = cross.gate_box(0), cross.gate_box(1)
z_pad = um((z_gate[0] + z_gate[2]) / 2)
zb_stub = um((zb_gate[0] + zb_gate[2]) / 2)
cross_source, cross_drain = column_box(cross, 1), column_box(cross, 2)

# MIRROR OUTPUT AND OUTPUT PMOS (left column)
# MP7 is narrower than MP2 and keeps to the island side, so that its gate meets the ZB poly.
COLUMN_A = 1.78  # high enough that MP2's pSD clears the tie below it
mp7_mp2 = Strip("pmos", x=LEFT, y=COLUMN_A, w=(size("mp7")["w"], size("mp2")["w"]),
                l=(size("mp7")["l"], size("mp2")["l"]), nets=["X", "ZB", "VDDH", "P", "NODE_A"], rotated=True,
                flipped=True)
x_drain, high_source, node_a_drain = (column_box(mp7_mp2, index) for index in range(3))

# MIRROR INPUT AND FEEDBACK (right column)
# MP1 rises with a short mirror so that its drain and the P contact above its gate clear
# the rail; MP3 holds the top.
mp1 = Strip("pmos", x=5.94, y=max(1.76, um(3.40 - size("mp1")["l"])), nets=["VDDH", "P", "P"],
            rotated=True, **size("mp1"))
mp1_source, mp1_drain = column_box(mp1, 0), column_box(mp1, 1)
mp1_gate = mp1.gate_box(0)
p_pad = um(mp1_gate[3] + 0.15)  # just past the gate, so that only the wire below joins them
mp3 = Strip("pmos", x=6.13, y=4.97, nets=["P", "NODE_A", "NODE_B"], **size("mp3"))
mp3_source, mp3_drain = column_box(mp3, 0), column_box(mp3, 1)

# SECOND STAGE AND OUTPUT NMOS (right strip)
mn4_mn3 = Strip("nmos", x=7.70, y=4.53, nets=["Z", "NODE_B", "VSS", "NODE_A", "ZB"], rotated=True, **size("mn3"))
mn6 = Strip("nmos", x=7.60, y=0.105, nets=["VSS", "ZB", "X"], rotated=True, **size("mn6"))
z_low, second_source, zb_high = (column_box(mn4_mn3, index) for index in range(3))

# VDDH TIE
# The PCells' pSD of MP7, MP2, MP1 and the cross pair leave a hole under MP2, and the
# island's implants keep it open around the tie.
VDDH_TIE = (4.80, 1.805, 5.55, 2.105)
HOLE = (4.74, 1.775, 5.64, 2.14)

CELLS = [
    Stick(
        name=NAME,
        sites=SITES,
        rows=2,
        wells=[BAND, ISLAND],
        strips=[mp6, mn5, mn2, mn1, cross, mp7_mp2, mp1, mp3, mn4_mn3, mn6],
        ties=[Tie("VDD", (0.30, 3.19, 1.20, 3.53)), Tie("VDDH", VDDH_TIE, rail=False)],
        implants=[(0.0, 1.49, 1.40, 3.14), (ISLAND.box[0], ISLAND.box[1], HOLE[0], ISLAND.box[3]),
                  (HOLE[2], ISLAND.box[1], ISLAND.box[2], ISLAND.box[3]),
                  (HOLE[0], ISLAND.box[1], HOLE[2], HOLE[1]), (HOLE[0], HOLE[3], HOLE[2], ISLAND.box[3])],
        poly=[
            PolyContact("A", 0.73, 1.45),
            PolyContact("IN_NOT", 1.44, 1.93, on_wire=True),
            PolyContact("P", 7.16, p_pad, on_wire=True),
            PolyContact("NODE_A", 5.91, 5.70),
            PolyContact("NODE_B", 7.39, 5.02),
            PolyContact("Z", z_pad, 1.065),
            PolyContact("ZB", 3.40, 1.40, on_wire=True),
            PolyContact("ZB", 8.60, 0.62, on_wire=True),
        ],
        poly_wires=[
            (0.88, 1.30, 1.95, 1.60),  # A to MN1
            (1.77, 1.30, 1.95, 6.275),
            (1.34, 1.78, 1.52, 6.275),  # IN_NOT to MN2
            (3.33, 0.445, 3.50, 2.25),  # ZB to MP7, MP5, MN6 and the jumper
            (3.33, 0.445, 7.60, 0.575),
            (um(zb_stub - 0.065), 0.445, um(zb_stub + 0.065), 1.20),
            (8.10, 0.445, 8.75, 0.575),
            (7.01, um(mp1_gate[3] - 0.10), 7.14, p_pad),  # P contact to the mirror gate
        ],
        straps={
            "VSS": [(0.31, 0.0, 0.47, 0.90), (8.20, second_source[1], 9.01, second_source[3]),
                    (8.85, second_source[1], 9.01, 6.60)],
            "VDD": [(0.31, 2.70, 0.47, 3.36)],
            "IN_NOT": [(1.04, 0.80, 1.35, 2.06), (1.31, 1.80, 1.57, 2.06)],
            "VDDH": [(cross_source[0], 1.27, cross_source[2], 1.90),
                     (4.92, 1.83, 5.08, high_source[3]),
                     (5.40, 1.825, mp1_source[2], max(2.085, mp1_source[3])),  # spans the tie's contact metal
                     (3.975, 2.45, 4.185, 2.74)],  # under the bar's Via1
            "P": [(6.90, mp1_drain[1], 7.10, mp1_drain[3]),
                  (mp3_source[0], mp1_drain[1], mp3_source[2], mp3_source[3])],
            "NODE_A": [(0.80, node_a_drain[1], 3.70, node_a_drain[3]), (0.80, node_a_drain[1], 0.96, 5.80),
                       (5.30, node_a_drain[1], 5.46, 5.73), (5.30, 5.57, 5.80, 5.73)],
            "NODE_B": [(2.90, 5.705, 3.30, 5.865), (3.14, 5.705, 3.30, 6.17), (3.14, 6.01, 7.52, 6.17),
                       (7.26, 4.89, 7.52, 6.17),
                       (mp3_drain[0], mp3_drain[1], mp3_drain[2], 6.17)],  # MP3's drain
            "ZB": [(3.27, 1.27, 3.87, 1.53), (7.70, um(zb_high[1] - 0.025), 8.545, um(zb_high[3] + 0.025)),
                   (8.295, 0.475, 8.73, 0.765)],
            "Z": [(um(z_pad - 0.13), 0.93, cross_drain[2], 1.09), (cross_drain[0], 0.93, cross_drain[2], 1.53),
                  (cross_drain[0], 1.27, 9.03, 1.53), (7.70, um(z_low[1] - 0.025), 9.03, um(z_low[3] + 0.025))],
        },
        pins={
            "A": [(0.10, 1.28, 0.86, 1.66)],
            "X": [(7.50, 0.515, 8.10, 0.805), (2.93, 0.55, 7.60, 0.71), (2.93, 0.55, 3.09, 2.01),
                  (2.93, x_drain[1], LEFT + 0.06, x_drain[3])],
        },
        metal2={"VDDH": [(3.93, 2.45, 4.23, 4.85)], "ZB": [(8.30, 0.475, 8.50, um(zb_high[3] + 0.075))],
                "Z": [(8.78, 1.255, 8.98, um(z_low[3] + 0.075))]},
        vias={"VDDH": [(4.08, 2.595)], "ZB": [(8.40, 0.62), (8.40, um((zb_high[1] + zb_high[3]) / 2))],
              "Z": [(8.88, 1.40), (8.88, um((z_low[1] + z_low[3]) / 2))]},
    ),
]
