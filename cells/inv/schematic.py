import hdl21 as h
from hdl21.prefix import n

from keenlift.hdl import nmos, pmos


@h.module
class lift_inv_1:
    A = h.Input()
    Y = h.Output()
    VDD, VSS = h.Inout(), h.Inout()

    mn = nmos(w=700 * n)(d=Y, g=A, s=VSS, b=VSS)
    mp = pmos(w=930 * n)(d=Y, g=A, s=VDD, b=VDD)


CELLS = [lift_inv_1]
