import hdl21 as h
from hdl21.prefix import n

from keenlift.hdl import nmos, pmos


@h.module
class lift_tie:
    HI, LO = h.Output(), h.Output()
    VDD, VSS = h.Inout(), h.Inout()

    # Each device holds the other's gate, so no gate sees a rail directly. The pair alone
    # can power up with LO coupled high through mp's gate, and then waits microseconds to
    # milliseconds on leakage; the diode md pulls LO down until the pair has settled.
    # A gate load on LO couples it higher still. md is long because near threshold a long
    # NMOS carries more current, and mp is long because that keeps HI rising while LO is
    # still high.
    mp = pmos(w=500 * n, l=300 * n)(d=HI, g=LO, s=VDD, b=VDD)
    mn = nmos(w=780 * n)(d=LO, g=HI, s=VSS, b=VSS)
    md = nmos(w=780 * n, l=520 * n)(d=LO, g=LO, s=VSS, b=VSS)


CELLS = [lift_tie]
