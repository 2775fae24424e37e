import hdl21 as h
from hdl21.prefix import n

from cells.shift_mirror import circuit
from keenlift.hdl import nmos, pmos


def build():
    module = h.Module(name=circuit.NAME)
    nets = {}
    for port in circuit.PORTS:
        signal = h.Input() if port == "A" else h.Output() if port == "X" else h.Inout()
        nets[port] = module.add(signal, name=port)

    for device in circuit.DEVICES:
        for net in (device.drain, device.gate, device.source, device.body):
            if net not in nets:
                nets[net] = module.add(h.Signal(), name=net)

        width, length = circuit.SIZES[device.name]
        primitive = nmos if device.kind == "n" else pmos
        instance = primitive(w=width * n, l=length * n)(
            d=nets[device.drain], g=nets[device.gate], s=nets[device.source], b=nets[device.body])
        module.add(instance, name=device.name)
    return module


lift_shift_mirror_1 = build()

CELLS = [lift_shift_mirror_1]
