import math
from dataclasses import dataclass, field
from pathlib import Path

from navap.errors import NavapError
from navap.kits import loaded
from navap.prims.groups import parse_groups as read_groups
from navap.views import write_views


def parse_groups(text):
    """'C:50,CC:7' -> [('C', 50), ('CC', 7)]."""
    return read_groups(text, "", ("T", "B"), "C:50,CC:7")


@dataclass
class CapArray:
    """Unit MiM capacitors in named groups; each group has its own top (NAMET) and bottom (NAMEB) pin."""

    kit: object
    unit_f: float
    groups: str
    centroid: bool = True
    name: str = ""
    group_list: list = field(init=False)
    side_um: float = field(init=False)

    def __post_init__(self):
        kit = loaded(self.kit)
        model = kit.capacitor
        if not model:
            raise NavapError(f"kit {kit.name} has no MiM capacitor model")
        self.group_list = parse_groups(self.groups)
        kit.refuse_above("capacitor_units", sum(count for _, count in self.group_list))
        try:
            self.unit_f = float(self.unit_f)
        except (TypeError, ValueError):
            raise NavapError(f"unit value '{self.unit_f}' is not a number") from None
        if not (self.unit_f > 0 and math.isfinite(self.unit_f)):
            raise NavapError("unit value must be a positive capacitance in farads")

        # square plate: C = ca (side + dw)^2
        side = kit.nearest(math.sqrt(self.unit_f / model["area_f_um2"]) - model["dw_um"])
        low, high = model["min_side_um"], model["max_side_um"]
        if not low <= side <= high:
            raise NavapError(f"a {self.unit_f * 1e15:g} fF unit needs a {side:g} um plate, outside "
                             f"{low:g} to {high:g} um")
        self.side_um = side
        if not self.name:
            tag = "_".join(f"{name}x{count}" for name, count in self.group_list)
            self.name = f"CAPARRAY_{tag}_{round(self.unit_f * 1e15)}FF{'_CC' if self.centroid else ''}"
        elif not self.name.startswith("CAPARRAY_"):
            raise NavapError(f"a capacitor array cell name must start with CAPARRAY_, not '{self.name}'")

    @property
    def unit_drawn_f(self):
        model = self.kit.capacitor
        return model["area_f_um2"] * (self.side_um + model["dw_um"]) ** 2

    def ports(self):
        return [f"{name}{plate}" for name, _ in self.group_list for plate in ("T", "B")] + ["SUB"]

    # SPICE

    def spice(self):
        device = self.kit.devices["capacitor"]
        lines = [f".subckt {self.name} {' '.join(self.ports())}"]
        for name, count in self.group_list:
            for unit in range(count):
                lines.append(f"xc_{name}_{unit} {name}T {name}B {device} w={self.side_um:g} l={self.side_um:g}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    def write(self, spice=None, gds=None, lef=None, top=None):
        if gds or lef:
            raise NavapError("the capacitor array layout is not drawn yet; only its SPICE view can be written")
        if not spice:
            return
        text = self.spice()
        if top and top != self.name:
            text += f".subckt {top} {' '.join(self.ports())}\nx1 {' '.join(self.ports())} {self.name}\n.ends {top}\n"
        write_views({spice: lambda path: Path(path).write_text(text)})
