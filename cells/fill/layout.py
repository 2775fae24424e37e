from keenlift.stick import Stick

CELLS = [Stick(name=f"lift_fill_{sites}", sites=sites) for sites in (1, 2, 4)]
