from dataclasses import dataclass, field


@dataclass
class Cell:
    family: str  # folder under cells/
    pins: dict = field(default_factory=dict)  # signal pin -> LEF direction
    functions: dict = field(default_factory=dict)  # output -> Liberty function
    lef_class: str = "CORE"
    symmetry: str = "X Y"
    drive: int = 1  # scales the load index of the timing tables
    supplies: dict = field(default_factory=lambda: {"VDD": "primary_power", "VSS": "primary_ground"})
    liberty: dict = field(default_factory=dict)  # extra cell attributes, such as dont_use
    pin_supplies: dict = field(default_factory=dict)  # signal pin -> power pin, if not the first primary one
    level_shifter: str = ""  # Liberty level_shifter_type, such as LH

    def directions(self):
        return {**self.pins, **{name: "INOUT" for name in self.supplies}}

    def inputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "INPUT"]

    def outputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "OUTPUT"]

    def power_pins(self):
        return [name for name, kind in self.supplies.items() if kind == "primary_power"]

    def ground_pin(self):
        return next(name for name, kind in self.supplies.items() if kind == "primary_ground")

    def supply_of(self, pin):
        """The power pin whose voltage a signal pin swings to."""
        return self.pin_supplies.get(pin, self.power_pins()[0])


CELLS = {
    "lift_inv_1": Cell("inv", {"A": "INPUT", "Y": "OUTPUT"}, {"Y": "!A"}),
    "lift_nand2_1": Cell("nand2", {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}, {"Y": "!(A & B)"}),
    "lift_tie": Cell("tie", {"HI": "OUTPUT", "LO": "OUTPUT"}, {"HI": "1", "LO": "0"},
                     liberty={"dont_use": "true"}),
    "lift_tap": Cell("tap", lef_class="CORE WELLTAP",
                     liberty={"dont_touch": "true", "dont_use": "true"}),
    "lift_shift_mirror_1": Cell("shift_mirror", {"A": "INPUT", "X": "OUTPUT"}, {"X": "A"},
                                symmetry="Y",
                                supplies={"VDD": "primary_power", "VDDH": "primary_power",
                                          "VSS": "primary_ground"},
                                pin_supplies={"A": "VDD", "X": "VDDH"}, level_shifter="LH",
                                liberty={"dont_use": "true"}),
    "lift_fill_1": Cell("fill", lef_class="CORE SPACER", liberty={"dont_touch": "true", "dont_use": "true"}),
    "lift_fill_2": Cell("fill", lef_class="CORE SPACER", liberty={"dont_touch": "true", "dont_use": "true"}),
    "lift_fill_4": Cell("fill", lef_class="CORE SPACER", liberty={"dont_touch": "true", "dont_use": "true"}),
}
