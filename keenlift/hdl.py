import hdl21 as h
from hdl21.prefix import n
from hdl21.primitives import Mos, MosFamily, MosType

# The generic Mos finds no kit device without family=CORE, and sizes need an SI prefix
# (520 * n): a bare number is written without a unit and ngspice reads it as metres.


def nmos(w, l=130 * n):
    return Mos(tp=MosType.NMOS, family=MosFamily.CORE, w=w, l=l)


def pmos(w, l=130 * n):
    return Mos(tp=MosType.PMOS, family=MosFamily.CORE, w=w, l=l)
