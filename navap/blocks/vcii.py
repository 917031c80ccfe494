import tomllib
from dataclasses import dataclass
from importlib import resources
from pathlib import Path
from types import MappingProxyType

from navap.errors import NavapError
from navap.views import write_views

PORTS = ("Y", "X1", "X2", "Z", "AGND", "IREF", "VDD", "VSS")
LOOP_PORTS = ("A", "G", "ZN")      # mirror gate driver, mirror gates, Z amplifier inverting input
PAIRS = ("pmos_source", "pmos_cascode", "nmos_bias", "nmos_cascode_bias", "pmos_cascode_bias", "mirror",
         "mirror_cascode", "follower", "replica_cap", "damper_cap", "z_input", "z_fold_cascode", "z_load", "z_load_cascode",
         "z_output", "z_miller")
COUNTS = ("mirror_units", "y_sink_units", "z_tail_units", "z_fold_units", "z_source_units")
LENGTHS = ("agnd_v", "damper_length")
DAMPER_WIDTH = "0p69"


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
    kind: str              # nmos, pmos, resistor, capacitor
    nodes: tuple
    w: float               # total width
    l: float
    fingers: int = 1


@dataclass
class Vcii:
    """Plus-type second-generation voltage conveyor: a flipped-voltage-follower Y stage, cascoded NMOS
    copies for X1 and X2, and a folded-cascode two-stage Z buffer, all biased from IREF."""

    kit: object
    name: str = "vcii"
    sizes: dict | None = None
    outputs: int = 2       # X copies: 2 for VCII1 of the all-pass, 1 for VCII2

    def __post_init__(self):
        self.table = _checked(self.kit.name, self.sizes) if self.sizes is not None else sizing(self.kit.name)
        if not self.name.isidentifier():
            raise NavapError(f"the cell name must be a plain identifier, not '{self.name}'")
        if type(self.outputs) is not int or self.outputs not in (1, 2):
            raise NavapError(f"a VCII has one or two X outputs, not {self.outputs!r}")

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

        # BIAS
        # The PMOS reference and the branch into nb carry no cascode: pcas is made from nb, so a
        # cascode there would let the bias rest at zero current.
        mos("mpref", "pmos", "IREF", "IREF", "VDD", "VDD", source_w, source_l)
        mos("mpnb", "pmos", "nb", "IREF", "VDD", "VDD", source_w, source_l)
        mos("mcnb", "nmos", "nb", "ncas", "nbd", "VSS", *size["z_fold_cascode"])
        mos("mnnb", "nmos", "nbd", "nb", "VSS", "VSS", bias_w, bias_l)
        mos("mpncas", "pmos", "ncas", "IREF", "VDD", "VDD", source_w, source_l)
        mos("mnncas", "nmos", "ncas", "ncas", "VSS", "VSS", *size["nmos_cascode_bias"])
        mos("mnpcas", "nmos", "pcas", "nb", "VSS", "VSS", bias_w, bias_l)
        mos("mppcas", "pmos", "pcas", "pcas", "VDD", "VDD", *size["pmos_cascode_bias"])

        # Y STAGE
        mirror_units = size["mirror_units"]
        sink_units = size["y_sink_units"]
        pmos_source("a", "A", mirror_units + sink_units)
        mos("mfollow", "nmos", "A", "vb", "Y", "VSS", *size["follower"], mirror_units + sink_units)
        mos("mcy", "nmos", "Y", "ncas", "dy", "VSS", *size["mirror_cascode"])
        mos("mny", "nmos", "dy", "G", "VSS", "VSS", *size["mirror"])
        if sink_units:
            mos("mcsink", "nmos", "Y", "ncas", "dsink", "VSS", *size["z_fold_cascode"], sink_units)
            mos("mnsink", "nmos", "dsink", "nb", "VSS", "VSS", bias_w, bias_l, sink_units)
        devices.append(Device("rdamp", "resistor", ("Y", "ydamp", "VSS"), 0.69, size["damper_length"]))
        mos("mcdamp", "pmos", "VDD", "ydamp", "VDD", "VDD", *size["damper_cap"])

        # FOLLOWER REPLICA
        # one finger of the follower at one unit of current sets vb one follower VGS above AGND
        mos("mprep", "pmos", "vb", "IREF", "VDD", "VDD", source_w, source_l)
        mos("mrep", "nmos", "vb", "vb", "AGND", "VSS", *size["follower"])
        mos("mcrep", "nmos", "VSS", "vb", "VSS", "VSS", *size["replica_cap"])

        # X OUTPUTS
        for port in ("X1", "X2")[:self.outputs]:
            tag = port.lower()
            mos(f"mc{tag}", "nmos", port, "ncas", f"d{tag}", "VSS", *size["mirror_cascode"])
            mos(f"mn{tag}", "nmos", f"d{tag}", "G", "VSS", "VSS", *size["mirror"])
            pmos_source(tag, port, mirror_units)

        # Z BUFFER
        pmos_source("zt", "zt", size["z_tail_units"])
        mos("mzn", "pmos", "f1", "ZN", "zt", "zt", *size["z_input"])
        mos("mzp", "pmos", "f2", "X1", "zt", "zt", *size["z_input"])
        for side in ("1", "2"):
            mos(f"mfold{side}", "nmos", f"f{side}", "nb", "VSS", "VSS", bias_w, bias_l, size["z_fold_units"])
            mos(f"mcfold{side}", "nmos", f"o{side}", "ncas", f"f{side}", "VSS", *size["z_fold_cascode"])
            mos(f"mload{side}", "pmos", f"l{side}", "o1", "VDD", "VDD", *size["z_load"])
            mos(f"mcload{side}", "pmos", f"o{side}", "pcas", f"l{side}", "VDD", *size["z_load_cascode"])
        mos("mzout", "nmos", "Z", "o2", "VSS", "VSS", *size["z_output"])
        pmos_source("zo", "Z", size["z_source_units"])
        devices.append(Device("cmiller", "capacitor", ("o2", "Z"), *size["z_miller"]))
        return devices

    def _line(self, device):
        kit = self.kit
        if device.kind in ("nmos", "pmos"):
            fingers = f" nf={device.fingers}" if device.fingers > 1 else ""
            return (f"x{device.name} {' '.join(device.nodes)} {kit.devices[device.kind]} "
                    f"w={device.w:g} l={device.l:g}{fingers}")
        if device.kind == "resistor":
            model = kit.resistor["subckt"].format(w=DAMPER_WIDTH)
            return f"x{device.name} {' '.join(device.nodes)} {model} l={device.l:g}"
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
