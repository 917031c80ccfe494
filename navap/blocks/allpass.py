from dataclasses import dataclass, field
from pathlib import Path

from navap.analysis.polyres import DESIGN_TEMP_C, strip_ohm
from navap.blocks.vcii import Device, Vcii, sizing
from navap.errors import NavapError
from navap.kits import loaded
from navap.prims.caparray import CapArray
from navap.prims.resarray import ResArray
from navap.views import write_views

PORTS = ("VDD", "VSS", "AGND", "IREF", "IIN", "IOUT", "R3N", "VOUT")

# R1 = 4 units, R2 = 2 units of 1.25 kOhm in one interleaved array; R3 = 1 kOhm
UNIT_OHM = 1250.0
R3_OHM = 1000.0
RARRAY_GROUPS = "R1:4s,R2:2s"
R3_GROUPS = "R3:1s"

# C = 50 units of 1 pF; Cc across R2 sets the lead Cc/(2 C) that cancels the lag of the VCII paths
CAP_UNIT_F = 1e-12
C_UNITS = 50
CC_UNITS = 5


def temperature_scale(kit, temp_c, corner):
    """Resistance of a unit strip at temp_c over its value at 27 C, from the kit's model card."""
    probe = ResArray(kit, UNIT_OHM, RARRAY_GROUPS)
    width, length = probe.strip_w_um, probe.strip_l_um
    return strip_ohm(kit, width, length, temp_c, corner) / strip_ohm(kit, width, length, DESIGN_TEMP_C, corner)


@dataclass
class Allpass:
    """First-order current-mode all-pass from two VCII+ cells: VCII1 drives R1 parallel to C from X1 and
    IOUT from X2, its Z drives R2 (with Cc across it) into the Y of VCII2, whose X also drives IOUT.

    A variant drawn for a temperature has resistor strips whose value at 27 C, without TC, is the
    model card's value at temp_c and the given resistor corner."""

    kit: object
    name: str = "allpass"
    temp_c: float | None = None
    res_corner: str = "nom"
    cells: dict = field(init=False)

    def __post_init__(self):
        loaded(self.kit)
        if not self.name.isidentifier():
            raise NavapError(f"the cell name must be a plain identifier, not '{self.name}'")
        if self.temp_c is not None and (isinstance(self.temp_c, bool) or not isinstance(self.temp_c, (int, float))):
            raise NavapError(f"the drawn temperature must be a number in C, not {self.temp_c!r}")
        scale = 1.0 if self.temp_c is None else temperature_scale(self.kit, self.temp_c, self.res_corner)
        suffix = "" if self.temp_c is None else self.name.removeprefix("allpass")
        kit = self.kit
        self.cells = {
            "vcii": Vcii(kit),
            "vcii_1x": Vcii(kit, name="vcii_1x", outputs=1),
            f"rarray{suffix}": ResArray(kit, UNIT_OHM * scale, RARRAY_GROUPS),
            f"r3{suffix}": ResArray(kit, R3_OHM * scale, R3_GROUPS),
            "carray": CapArray(kit, CAP_UNIT_F, f"C:{C_UNITS},CC:{CC_UNITS}"),
        }
        self.rarray, self.r3 = f"rarray{suffix}", f"r3{suffix}"
        inner = {name.lower() for name in self.cells} | {"vcii_core", "vcii_1x_core"}
        inner |= {cell.name.lower() for cell in self.cells.values()}
        if self.name.lower() in inner:
            raise NavapError(f"the cell name '{self.name}' is taken by a cell inside the all-pass")

    def devices(self):
        """The bias splitter: IREF's 10 uA copied once into each VCII's IREF."""
        size = sizing(self.kit.name)
        source_w, source_l = size["pmos_source"]
        bias_w, bias_l = size["nmos_bias"]
        return [
            Device("mpin", "pmos", ("IREF", "IREF", "VDD", "VDD"), source_w, source_l),
            Device("mpsplit", "pmos", ("nsplit", "IREF", "VDD", "VDD"), source_w, source_l),
            Device("mnsplit", "nmos", ("nsplit", "nsplit", "VSS", "VSS"), bias_w, bias_l),
            Device("mnref1", "nmos", ("iref1", "nsplit", "VSS", "VSS"), bias_w, bias_l),
            Device("mnref2", "nmos", ("iref2", "nsplit", "VSS", "VSS"), bias_w, bias_l),
        ]

    def spice(self):
        kit = self.kit
        lines = [f".subckt {self.name} {' '.join(PORTS)}"]

        # BIAS
        for device in self.devices():
            model = kit.devices[device.kind]
            lines.append(f"x{device.name} {' '.join(device.nodes)} {model} w={device.w:g} l={device.l:g}")

        # CONVEYORS
        lines.append("xvcii1 IIN X1 IOUT Z1 AGND iref1 VDD VSS vcii")
        lines.append("xvcii2 Y2 IOUT VOUT AGND iref2 VDD VSS vcii_1x")

        # PASSIVES
        lines.append(f"xr12 X1 AGND Z1 Y2 VSS {self.rarray}")
        lines.append(f"xr3 IOUT R3N VSS {self.r3}")
        lines.append("xc X1 AGND Y2 Z1 VSS carray")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def netlist(self):
        """The block with every cell under it, so the file simulates on its own."""
        parts = []
        for name, cell in self.cells.items():
            if isinstance(cell, Vcii):
                parts.append(cell.spice())
            else:
                text = cell.spice()
                ports = " ".join(cell.ports())
                parts.append(text + f".subckt {name} {ports}\nx1 {ports} {cell.name}\n.ends {name}\n")
        parts.append(self.spice())
        return "\n".join(parts)

    def write(self, spice=None, gds=None, lef=None, top=None):
        if gds or lef:
            raise NavapError(f"the {self.name} layout is not drawn yet; only its SPICE view can be written")
        if top and top != self.name:
            raise NavapError(f"the all-pass is its own top cell; write it as {self.name}, not {top}")
        if spice:
            text = self.netlist()
            write_views({spice: lambda path: Path(path).write_text(text)})
