# Op-amp device table

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    model: str          # the kit's subcircuit
    nets: tuple         # in the model's terminal order
    width: str          # sizer variable of the width, or of the value for rz and cc
    length: str = ""    # sizer variable of the length
    group: str = ""     # heading of its group in the netlist
    pair: bool = False  # drawn as a common-centroid ABBA quad, so its finger count is even

    @property
    def kind(self):
        return self.model.rsplit("_", 1)[-1]

    @property
    def instance(self):
        return "x" + self.name

    @property
    def is_mos(self):
        return self.model.startswith("sg13_hv_")


# Netlist order; m2 and m4 share the sizes of m1 and m3
DEVICES = (
    Device("m8", "sg13_hv_pmos", ("ibias", "ibias", "vdda", "vdda"), "w8", "lb",
           "bias diode, takes the 10 uA from the bench"),
    Device("m5", "sg13_hv_pmos", ("tail", "ibias", "vdda", "vdda"), "w5", "lb", "tail source"),
    Device("m1", "sg13_hv_pmos", ("d1", "inn", "tail", "tail"), "w1", "l1",
           "input pair, well on the common source", pair=True),
    Device("m2", "sg13_hv_pmos", ("d2", "inp", "tail", "tail"), "w1", "l1", pair=True),
    Device("m3", "sg13_hv_nmos", ("d1", "d1", "vss", "vss"), "w3", "l3", "mirror load"),
    Device("m4", "sg13_hv_nmos", ("d2", "d1", "vss", "vss"), "w3", "l3"),
    Device("m6", "sg13_hv_nmos", ("out", "d2", "vss", "vss"), "w6", "l6", "second stage"),
    Device("m7", "sg13_hv_pmos", ("out", "ibias", "vdda", "vdda"), "w7", "lb"),
    Device("rz", "rppd", ("d2", "cz", "vss"), "rz", group="compensation, bottom plate on the output"),
    Device("cc", "cap_cmim", ("cz", "out"), "cc"),
)

BY_NAME = {device.name: device for device in DEVICES}
MOS = tuple(device for device in DEVICES if device.is_mos)
PORTS = ("vdda", "vss", "ibias", "inp", "inn", "out")
INNER_NETS = ("tail", "d1", "d2", "cz")


def variables():
    """Sizer variables in table order, each once."""
    names = []
    for device in DEVICES:
        for name in (device.width, device.length):
            if name and name not in names:
                names.append(name)
    return tuple(names)


VARIABLES = variables()
