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

    def directions(self):
        return {**self.pins, **{name: "INOUT" for name in self.supplies}}

    def inputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "INPUT"]

    def outputs(self):
        return [pin for pin, direction in self.pins.items() if direction == "OUTPUT"]


CELLS = {
    "lift_inv_1": Cell("inv", {"A": "INPUT", "Y": "OUTPUT"}, {"Y": "!A"}),
    "lift_tap": Cell("tap", lef_class="CORE WELLTAP",
                     liberty={"dont_touch": "true", "dont_use": "true"}),
}
