from dataclasses import dataclass, field


@dataclass
class Cell:
    family: str  # folder under cells/
    pins: dict = field(default_factory=dict)  # signal pin -> LEF direction
    functions: dict = field(default_factory=dict)  # output -> Verilog expression
    lef_class: str = "CORE"
    symmetry: str = "X Y"

    def directions(self):
        return {**self.pins, "VDD": "INOUT", "VSS": "INOUT"}


CELLS = {
    "lift_inv_1": Cell("inv", {"A": "INPUT", "Y": "OUTPUT"}, {"Y": "~A"}),
    "lift_tap": Cell("tap", lef_class="CORE WELLTAP"),
}
