import hdl21 as h


@h.module
class lift_tap:
    VDD, VSS = h.Inout(), h.Inout()


CELLS = [lift_tap]
