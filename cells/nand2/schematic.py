import hdl21 as h
from hdl21.prefix import n

from keenlift.hdl import nmos, pmos


@h.module
class lift_nand2_1:
    A, B = h.Input(), h.Input()
    Y = h.Output()
    VDD, VSS = h.Inout(), h.Inout()
    stack = h.Signal()  # between the series NMOS

    mna = nmos(w=780 * n)(d=Y, g=A, s=stack, b=VSS)
    mnb = nmos(w=780 * n)(d=stack, g=B, s=VSS, b=VSS)
    mpa = pmos(w=520 * n)(d=Y, g=A, s=VDD, b=VDD)
    mpb = pmos(w=520 * n)(d=Y, g=B, s=VDD, b=VDD)


CELLS = [lift_nand2_1]
