import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from types import MappingProxyType

from navap.errors import NavapError
from navap.kits import loaded
from navap.views import write_views

PORTS = ("Y", "X1", "X2", "Z", "AGND", "IREF", "VDD", "VSS")
LOOP_PORTS = ("A", "G", "ZN")      # mirror gate driver, mirror gates, Z amplifier inverting input
PAIRS = ("pmos_source", "pmos_cascode", "nmos_bias", "nmos_cascode_bias", "pmos_cascode_bias", "mirror",
         "mirror_cascode", "gate_cap", "follower", "sink_cascode", "servo_input", "servo_load",
         "servo_cap", "shift", "z_input", "z_mirror", "z_mirror_cascode", "z_output", "z_miller")
COUNTS = ("mirror_units", "follower_units", "servo_units", "shift_units", "z_tail_units", "z_fold_units",
          "z_source_units")
LENGTHS = ("agnd_v",)


def sizing(kit_name):
    """The sizing table of one kit, checked for completeness."""
    text = resources.files(__package__).joinpath("vcii.toml").read_text()
    tables = tomllib.loads(text)
    if kit_name not in tables:
        raise NavapError(f"no VCII sizing for kit {kit_name} yet; sized kits: {', '.join(sorted(tables))}")
    return _checked(kit_name, tables[kit_name])


def _checked(kit_name, table):
    missing = sorted(set(PAIRS + COUNTS + LENGTHS) - set(table))
    unknown = sorted(set(table) - set(PAIRS + COUNTS + LENGTHS))
    if missing or unknown:
        raise NavapError(f"VCII sizing for {kit_name}: missing {missing}, unknown {unknown}")
    for key in PAIRS:
        value = table[key]
        if len(value) != 2 or min(value) <= 0:
            raise NavapError(f"VCII sizing for {kit_name}: {key} must be a positive [w, l], not {value}")
    for key in COUNTS:
        if not isinstance(table[key], int) or table[key] < 0 or (key != "y_sink_units" and table[key] == 0):
            raise NavapError(f"VCII sizing for {kit_name}: {key} must be a whole count, not {table[key]}")
    for key in LENGTHS:
        if table[key] <= 0:
            raise NavapError(f"VCII sizing for {kit_name}: {key} must be positive, not {table[key]}")
    return MappingProxyType({key: (tuple(float(v) for v in value) if key in PAIRS else value)
                             for key, value in table.items()})


@dataclass(frozen=True)
class Device:
    name: str
    kind: str              # nmos, pmos, pmos_lvt, capacitor
    nodes: tuple
    w: float               # total width
    l: float
    fingers: int = 1


def instances(device):
    """Instance names of a device in the netlist, one for each unit."""
    return [device.name] if device.fingers == 1 else [f"{device.name}_{k}" for k in range(device.fingers)]


@dataclass
class Vcii:
    """Plus-type second-generation voltage conveyor: a flipped-voltage-follower Y stage, cascoded NMOS
    copies for X1 and X2, and a folded-cascode two-stage Z buffer, all biased from IREF."""

    kit: object
    name: str = "vcii"
    sizes: dict | None = None
    outputs: int = 2       # X copies: 2 for VCII1 of the all-pass, 1 for VCII2

    def __post_init__(self):
        loaded(self.kit)
        if not self.name.isidentifier():
            raise NavapError(f"the cell name must be a plain identifier, not '{self.name}'")
        if type(self.outputs) is not int or self.outputs not in (1, 2):
            raise NavapError(f"a VCII has one or two X outputs, not {self.outputs!r}")
        self.table = _checked(self.kit.name, self.sizes) if self.sizes is not None else sizing(self.kit.name)

    def ports(self):
        return tuple(port for port in PORTS if port != "X2" or self.outputs == 2)

    @property
    def agnd_v(self):
        return self.table["agnd_v"]

    def devices(self):
        size = self.table
        source_w, source_l = size["pmos_source"]
        cascode_w, cascode_l = size["pmos_cascode"]
        bias_w, bias_l = size["nmos_bias"]
        devices = []

        # Copies are whole fingers of one unit width, because the models bin by finger width and a
        # single wide device carries up to 15% more than its count of units.
        def mos(name, kind, drain, gate, source, body, w, l, fingers=1):
            devices.append(Device(name, kind, (drain, gate, source, body), self.kit.nearest(w * fingers),
                                  self.kit.nearest(l), fingers))

        def pmos_source(tag, node, units):
            mos(f"mp{tag}", "pmos", f"p{tag}", "IREF", "VDD", "VDD", source_w, source_l, units)
            mos(f"mpc{tag}", "pmos", node, "pcas", f"p{tag}", "VDD", cascode_w, cascode_l, units)

        def nmos_sink(tag, node, units):
            mos(f"mc{tag}", "nmos", node, "ncas", f"d{tag}", "VSS", *size["sink_cascode"], units)
            mos(f"mn{tag}", "nmos", f"d{tag}", "nb", "VSS", "VSS", bias_w, bias_l, units)

        # BIAS
        # The PMOS reference and the branch into nb carry no cascode: pcas is made from nb, so a
        # cascode there would let the bias rest at zero current.
        mos("mpref", "pmos", "IREF", "IREF", "VDD", "VDD", source_w, source_l)
        mos("mpnb", "pmos", "nb", "IREF", "VDD", "VDD", source_w, source_l)
        mos("mcnb", "nmos", "nb", "ncas", "nbd", "VSS", *size["sink_cascode"])
        mos("mnnb", "nmos", "nbd", "nb", "VSS", "VSS", bias_w, bias_l)
        mos("mpncas", "pmos", "ncas", "IREF", "VDD", "VDD", source_w, source_l)
        mos("mnncas", "nmos", "ncas", "ncas", "VSS", "VSS", *size["nmos_cascode_bias"])
        mos("mnpcas", "nmos", "pcas", "nb", "VSS", "VSS", bias_w, bias_l)
        mos("mppcas", "pmos", "pcas", "pcas", "VDD", "VDD", *size["pmos_cascode_bias"])

        # Y STAGE
        # Flipped voltage follower: the low-threshold PMOS follower has its source on Y and carries a
        # fixed current into its sink; a current into Y lifts its drain A, which drives the gates G of
        # the shunt device and of the X copies.
        mirror_units = size["mirror_units"]
        follower_units = size["follower_units"]
        pmos_source("y", "Y", mirror_units + follower_units)
        mos("mfollow", "pmos_lvt", "A", "vb", "Y", "VDD", *size["follower"], follower_units)
        nmos_sink("f", "A", follower_units)
        mos("mcy", "nmos", "Y", "ncas", "dy", "VSS", *size["mirror_cascode"])
        mos("mny", "nmos", "dy", "G", "VSS", "VSS", *size["mirror"])
        mos("mcg", "nmos", "VSS", "G", "VSS", "VSS", *size["gate_cap"])

        # SERVO
        # holds Y at AGND through the follower gate: an NMOS pair with a PMOS mirror, a capacitor that
        # sets its slow pole, and an NMOS source follower that shifts its output down to vb
        mos("mnst", "nmos", "st", "nb", "VSS", "VSS", bias_w, bias_l, size["servo_units"])
        mos("msy", "nmos", "s1", "Y", "st", "VSS", *size["servo_input"])
        mos("msa", "nmos", "s2", "AGND", "st", "VSS", *size["servo_input"])
        mos("mps2", "pmos", "s2", "s2", "VDD", "VDD", *size["servo_load"])
        mos("mps1", "pmos", "s1", "s2", "VDD", "VDD", *size["servo_load"])
        mos("mcs", "nmos", "VSS", "s1", "VSS", "VSS", *size["servo_cap"])
        mos("mls", "nmos", "VDD", "s1", "vb", "VSS", *size["shift"], size["shift_units"])
        mos("mnls", "nmos", "vb", "nb", "VSS", "VSS", bias_w, bias_l, size["shift_units"])

        # X OUTPUTS
        for port in ("X1", "X2")[:self.outputs]:
            tag = port.lower()
            mos(f"mc{tag}", "nmos", port, "ncas", f"d{tag}", "VSS", *size["mirror_cascode"])
            mos(f"mn{tag}", "nmos", f"d{tag}", "G", "VSS", "VSS", *size["mirror"])
            pmos_source(tag, port, mirror_units)

        # Z BUFFER
        # An NMOS pair folds into cascoded PMOS sources and a cascoded NMOS mirror, and drives an NMOS
        # common-source stage against a cascoded PMOS source.
        mos("mnzt", "nmos", "zt", "nb", "VSS", "VSS", bias_w, bias_l, size["z_tail_units"])
        mos("mzn", "nmos", "pf1", "ZN", "zt", "VSS", *size["z_input"])
        mos("mzp", "nmos", "pf2", "X1", "zt", "VSS", *size["z_input"])
        for side in ("1", "2"):
            pmos_source(f"f{side}", f"o{side}", size["z_fold_units"])
            mos(f"mcz{side}", "nmos", f"o{side}", "ncas", f"m{side}", "VSS", *size["z_mirror_cascode"])
            mos(f"mnz{side}", "nmos", f"m{side}", "o1", "VSS", "VSS", *size["z_mirror"])
        mos("mzout", "nmos", "Z", "o2", "VSS", "VSS", *size["z_output"])
        pmos_source("zo", "Z", size["z_source_units"])
        devices.append(Device("cmiller", "capacitor", ("m2", "Z"), *size["z_miller"]))
        return devices

    def _line(self, device):
        kit = self.kit
        if device.kind in ("nmos", "pmos", "pmos_lvt"):
            # one instance a unit: the models bin on the instance's width, so a wide device with nf
            # does not carry its count of units
            unit_w = kit.nearest(device.w / device.fingers)
            return "\n".join(f"x{name} {' '.join(device.nodes)} {kit.devices[device.kind]} w={unit_w:g} l={device.l:g}"
                             for name in instances(device))
        return f"x{device.name} {' '.join(device.nodes)} {kit.devices['capacitor']} w={device.w:g} l={device.l:g}"

    def spice(self):
        core = f"{self.name}_core"
        ports = self.ports()
        lines = [f".subckt {core} {' '.join(ports + LOOP_PORTS)}"]
        lines += [self._line(device) for device in self.devices()]
        lines += [f".ends {core}", "",
                  f".subckt {self.name} {' '.join(ports)}",
                  f"x1 {' '.join(ports)} A A Z {core}",
                  f".ends {self.name}"]
        return "\n".join(lines) + "\n"

    def write(self, spice=None, gds=None, lef=None, top=None):
        if gds or lef:
            raise NavapError(f"the {self.name} layout is not drawn yet; only its SPICE view can be written")
        if top and top != self.name:
            raise NavapError(f"the VCII is its own top cell; write it as {self.name}, not {top}")
        if spice:
            text = self.spice()
            write_views({spice: lambda path: Path(path).write_text(text)})
