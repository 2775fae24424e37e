from keenlift.stick import Stick, Tie

CELLS = [
    Stick(
        name="lift_tap",
        sites=2,
        ties=[Tie("VSS", (0.28, 0.185, 0.68, 0.505)), Tie("VDD", (0.28, 2.80, 0.68, 3.12))],
    ),
]
