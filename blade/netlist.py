import dataclasses

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float    # um
    l: float    # um


def static_devices(spec, sizes):
    devices = sizes["devices"]
    if spec.name == "INV_X1":
        return [Device("MN", "Y", "A", "VSS", "VSS", NMOS, **devices["MN"]),
                Device("MP", "Y", "A", "VDD", "VDD", PMOS, **devices["MP"])]
    raise ValueError(f"no netlist for {spec.name}")


def pdn_devices(spec, size):
    """The pull-down network between X and F."""
    if spec.pdn == "parallel":
        return [Device(f"M{pin}", "X", pin, "F", "VSS", NMOS, **size) for pin in spec.inputs]
    nodes = ["X", *(f"N{index}" for index in range(1, len(spec.inputs))), "F"]
    return [Device(f"M{pin}", nodes[index], pin, nodes[index + 1], "VSS", NMOS, **size) for index, pin in enumerate(spec.inputs)]


def keeper_devices(spec, keeper):
    """keeper: {'MKP1': {w, l}, 'MKP2': {w, l}} for the split form, {'MKP': {w, l}} for the standard one."""
    if "MKP" in keeper:
        return [Device("MKP", "X", "Y", "VDD", "VDD", PMOS, **keeper["MKP"])]
    return [Device("MKP2", "K", "VSS", "VDD", "VDD", PMOS, **keeper["MKP2"]),
            Device("MKP1", "X", "Y", "K", "VDD", PMOS, **keeper["MKP1"])]


def domino_devices(spec, sizes, keeper):
    devices = sizes["devices"]
    found = [Device("MPRE", "X", "CLK", "VDD", "VDD", PMOS, **devices["MPRE"]),
             *pdn_devices(spec, devices["PDN"]),
             Device("MKN", "X", "Y", "F", "VSS", NMOS, **devices["MKN"]),
             Device("MFOOT", "F", "CLK", "VSS", "VSS", NMOS, **devices["MFOOT"])]
    if keeper:
        found += keeper_devices(spec, keeper)
    return found + [Device("MINVP", "Y", "X", "VDD", "VDD", PMOS, **devices["MINVP"]),
                    Device("MINVN", "Y", "X", "VSS", "VSS", NMOS, **devices["MINVN"])]


def devices(spec, sizes=None, keeper=None):
    if spec.kind == "static":
        return static_devices(spec, sizes)
    if spec.kind == "domino":
        return domino_devices(spec, sizes, keeper)
    return []


def um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def cdl(spec, parts, first_line):
    pins = " ".join(f"{port}:{ {'INPUT': 'I', 'OUTPUT': 'O'}.get(spec.directions[port], 'B')}" for port in spec.ports)
    lines = [f"* {first_line}", "", f".SUBCKT {spec.name} {' '.join(spec.ports)}", f"*.PININFO {pins}"]
    lines += [f"{one.name} {one.drain} {one.gate} {one.source} {one.body} {one.model} W={um(one.w)} L={um(one.l)}" for one in parts]
    return "\n".join(lines + [".ENDS", ""])


def spice(spec, parts):
    """The same circuit as ngspice reads it: the kit's devices are subcircuits."""
    lines = [f".subckt {spec.name} {' '.join(spec.ports)}"]
    lines += [f"X{one.name} {one.drain} {one.gate} {one.source} {one.body} {one.model} w={um(one.w)} l={um(one.l)}" for one in parts]
    return "\n".join(lines + [".ends", ""])
