import re
from dataclasses import dataclass, field

from navap.errors import NavapError
from navap.layout import build_cell
from navap.prims.mos import DUMMY, Finger, MosRow
from navap.prims.resarray import centroid_pattern, interleave
from navap.views import write_cell

BODY = {"nmos": "SUB", "pmos": "NW"}

# Dummies in a row, half at each end, that hold the 4 um by 1 um pairs below 0.5 mV of offset from
# diffusion-edge stress; the PMOS models carry the larger stress terms.
DUMMIES = {"nmos": 6, "pmos": 12}


def _number(value, name):
    text = f"{value:g}".replace(".", "p")
    return f"{name}{text}"


def _assign(devices, source, drains):
    """Source and drain nets of a row of fingers, sharing diffusion wherever the order allows."""
    best = None
    for start_with_drain in (True, False):
        fingers = []
        breaks = 0
        previous = None
        for index, device in enumerate(devices):
            drain = drains[device]
            if previous in (source, drain):
                left = previous
            else:
                if previous is not None:
                    breaks += 1
                left = drain if (index == 0 and start_with_drain) else source
            right = source if left == drain else drain
            fingers.append((device, left, right))
            previous = right
        if best is None or breaks < best[0]:
            best = (breaks, fingers)
    return best[1]


def _dummies(count, body, node):
    """One end's dummies, in the diffusion of the neighbouring node and gated off from the ring net."""
    if not isinstance(count, int) or count < 0 or count % 2:
        raise NavapError(f"dummies are placed in equal numbers at both row ends, so the count must be even, not {count}")
    return [Finger(DUMMY, body, node, node) for _ in range(count // 2)]


class _Matched:
    """Row, name and views shared by the transistor primitives."""

    def _body(self):
        if self.polarity not in BODY:
            raise NavapError(f"polarity must be nmos or pmos, not '{self.polarity}'")
        self.body = BODY[self.polarity]
        if self.dummies is None:
            self.dummies = DUMMIES[self.polarity]

    def _place(self, assigned, gate, tracks=None):
        active = [Finger(device, gate[device], left, right) for device, left, right in assigned]
        left = _dummies(self.dummies, self.body, active[0].left)
        right = _dummies(self.dummies, self.body, active[-1].right)
        self.row = MosRow(self.kit, self.polarity, self.w_um, self.l_um, left + active + right, self.body,
                          ring=self.ring, tracks=tracks)

    def _name(self, prefix, tag):
        if not self.name:
            kind = "N" if self.polarity == "nmos" else "P"
            self.name = f"{prefix}{kind}_{tag}_D{self.dummies}"
        elif not self.name.startswith(prefix):
            raise NavapError(f"the cell name must start with {prefix}, not '{self.name}'")

    def build(self, top=None):
        return build_cell(self.kit, self.name, self.row.draw, self.body, top)

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports())}"] + self.row.spice_lines() + [f".ends {self.name}"]
        return "\n".join(lines) + "\n"

    def write(self, spice=None, gds=None, lef=None, top=None):
        drawing, pins = self.build(top)
        write_cell(drawing, pins, self.spice(), self.name, self.ports(), spice, gds, lef, top)


@dataclass
class DiffPair(_Matched):
    """Each letter of the pattern is a unit of two fingers around its own drain, with the source outside."""

    kit: object
    w_um: float = 4.0
    l_um: float = 1.0
    fingers: int = 8
    pattern: str = "ABBA"
    dummies: int | None = None       # default by polarity (DUMMIES)
    rows: int = 1
    polarity: str = "nmos"
    ring: bool = True
    name: str = ""
    row: MosRow = field(init=False, repr=False)

    def __post_init__(self):
        if not isinstance(self.pattern, str) or not re.fullmatch(r"[AB]+", self.pattern):
            raise NavapError(f"pattern must be made of the letters A and B, not '{self.pattern}'")
        if not isinstance(self.fingers, int) or 2 * len(self.pattern) != self.fingers:
            raise NavapError(f"each letter of pattern {self.pattern} is a unit of two fingers around its drain, "
                             f"so it needs {2 * len(self.pattern)} fingers, not {self.fingers}")
        if self.pattern.count("A") != self.pattern.count("B"):
            raise NavapError(f"pattern {self.pattern} gives A and B unequal finger counts")
        if self.rows != 1:
            raise NavapError("a two-row common centroid pair is not drawn yet; use rows=1")
        self._body()
        units = [letter for letter in self.pattern for _ in range(2)]
        assigned = _assign(units, "S", {"A": "DA", "B": "DB"})
        self._place(assigned, {"A": "GA", "B": "GB"}, tracks=["DA", "S", "DB"])
        self._name("DIFFPAIR_", f"{_number(self.w_um, 'W')}_{_number(self.l_um, 'L')}_{self.pattern}")

    def ports(self):
        return ["DA", "DB", "GA", "GB", "S", self.body]


@dataclass
class Mirror(_Matched):
    kit: object
    ratio: str = "1:2"
    l_um: float = 2.0
    w_um: float = 4.0
    interdigitate: bool = True
    dummies: int | None = None       # default by polarity (DUMMIES)
    polarity: str = "nmos"
    ring: bool = True
    name: str = ""
    row: MosRow = field(init=False, repr=False)

    def __post_init__(self):
        parts = str(self.ratio).split(":")
        if len(parts) < 2 or not all(re.fullmatch(r"[0-9]+", part.strip()) and int(part) > 0 for part in parts):
            raise NavapError(f"ratio must be positive whole numbers such as 1:2, not '{self.ratio}'")
        self.units = [int(part) for part in parts]
        self._body()

        # one unit is two fingers around its own drain
        names = ["R"] + [f"O{k}" for k in range(1, len(self.units))]
        groups = list(zip(names, self.units))
        if self.interdigitate:
            try:
                order = centroid_pattern(groups)
            except NavapError:
                order = interleave(groups)
        else:
            order = [name for name, count in groups for _ in range(count)]
        drains = {"R": "G", **{f"O{k}": f"D{k}" for k in range(1, len(self.units))}}
        devices = [name for name in order for _ in range(2)]
        self._place(_assign(devices, "S", drains), {name: "G" for name in names})
        self.order = order
        ratio = "to".join(str(unit) for unit in self.units)
        self._name("MIRROR_", f"{ratio}_{_number(self.w_um, 'W')}_{_number(self.l_um, 'L')}")

    def ports(self):
        return ["G"] + [f"D{k}" for k in range(1, len(self.units))] + ["S", self.body]
