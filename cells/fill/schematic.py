import hdl21 as h


@h.module
class lift_fill_1:
    VDD, VSS = h.Inout(), h.Inout()


@h.module
class lift_fill_2:
    VDD, VSS = h.Inout(), h.Inout()


@h.module
class lift_fill_4:
    VDD, VSS = h.Inout(), h.Inout()


CELLS = [lift_fill_1, lift_fill_2, lift_fill_4]
