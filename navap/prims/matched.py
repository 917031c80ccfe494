import re
from dataclasses import dataclass, field

from navap.errors import NavapError
from navap.kits import loaded
from navap.layout import build_cell
from navap.prims.mos import DUMMY, Finger, MosRow
from navap.prims.resarray import centroid_pattern
from navap.views import write_cell

BODY = {"nmos": "SUB", "pmos": "NW"}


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


def finger_order(groups):
    """Fingers of a common centroid row whose units are two fingers around their own drain.

    Where two groups have an odd unit count, the larger one (first by name on a tie) gives one finger
    to each row end, so its drain lies at both ends and the other odd group takes the middle.
    """
    try:
        return [name for name in centroid_pattern(groups) for _ in range(2)]
    except NavapError:
        pass
    odd = sorted((name for name, count in groups if count % 2), key=lambda name: (-dict(groups)[name], name))
    if len(odd) != 2:
        raise NavapError(f"a common centroid row holds at most two groups with an odd unit count, one of them "
                         f"split over the row ends; {', '.join(sorted(odd))} are odd")
    end = odd[0]
    rest = [(name, count - 1 if name == end else count) for name, count in groups]
    middle = centroid_pattern([(name, count) for name, count in rest if count])
    return [end] + [name for name in middle for _ in range(2)] + [end]


def check_matched(assigned, drains, what):
    """Refuse a row whose devices do not share one centroid or do not carry equal fingers each way.

    `assigned` is (device, left net, right net) per finger; a finger points left when its drain is left.
    """
    places = {}
    ways = {}
    for index, (device, left, right) in enumerate(assigned):
        places.setdefault(device, []).append(index)
        count = ways.setdefault(device, [0, 0])
        count[0 if left == drains[device] else 1] += 1
    centres = {device: sum(at) / len(at) for device, at in places.items()}
    if max(centres.values()) - min(centres.values()) > 1e-9:
        where = ", ".join(f"{device} at {centres[device] + 0.5:g}" for device in sorted(centres))
        raise NavapError(f"{what} is not common centroid: by finger, the centres lie {where}")
    for device in sorted(ways):
        left, right = ways[device]
        if left != right:
            raise NavapError(f"{what} gives {device} {left} fingers with the drain on the left and {right} with "
                             "it on the right, so stress and tilt shift its current one way")


def stress_spread(row):
    """Largest minus least, over the devices of a row, of the mean stress term 1/(SA + L/2) + 1/(SB + L/2), 1/um."""
    terms = {}
    for finger, sa, sb in row.edge_distances():
        if finger.device != DUMMY:
            terms.setdefault(finger.device, []).append(1 / (sa + row.l / 2) + 1 / (sb + row.l / 2))
    means = [sum(values) / len(values) for values in terms.values()]
    return max(means) - min(means)


def _dummies(count, body, node):
    """One end's dummies, in the diffusion of the neighbouring node and gated off from the ring net."""
    return [Finger(DUMMY, body, node, node) for _ in range(count)]


class _Matched:
    """Row, name and views shared by the transistor primitives."""

    def _body(self):
        if self.polarity not in BODY:
            raise NavapError(f"polarity must be nmos or pmos, not '{self.polarity}'")
        self.body = BODY[self.polarity]
        for value in (self.w_um, self.l_um):
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise NavapError(f"w_um and l_um are numbers in um, not {value!r}")
        if self.dummies is not None and (isinstance(self.dummies, bool) or not isinstance(self.dummies, int)
                                         or self.dummies < 0):
            raise NavapError(f"dummies counts the dummy fingers at each row end, a whole number of 0 or more, "
                             f"not {self.dummies!r}")
        if self.dummies is not None:
            self.kit.refuse_above("dummies", self.dummies)

    def _row(self, active, count, tracks):
        left = _dummies(count, self.body, active[0].left)
        right = _dummies(count, self.body, active[-1].right)
        return MosRow(self.kit, self.polarity, self.w_um, self.l_um, left + active + right, self.body,
                      ring=self.ring, tracks=tracks)

    def _place(self, assigned, gate, kind, tracks=None):
        """Draw the row; without a dummy count, take the least whose stress spread the kit allows."""
        if not self.ring:
            raise NavapError("a row without its own ring leaves its dummy gates untied, and a PMOS row without "
                             "n-well, so it is not drawn")
        active = [Finger(device, gate[device], left, right) for device, left, right in assigned]
        if self.dummies is None:
            allowed = self.kit.stress_spread(kind, self.polarity)
            most = self.kit.limit("dummies")
            for count in range(1, most + 1):
                row = self._row(active, count, tracks)
                if stress_spread(row) <= allowed:
                    self.dummies = count
                    break
            else:
                raise NavapError(f"{most} dummies at each end leave a stress spread of "
                                 f"{stress_spread(row):.4f}/um against {allowed}/um; give dummies=")
        self.row = self._row(active, self.dummies, tracks)

    def _name(self, prefix, tag):
        if not isinstance(self.name, str):
            raise NavapError(f"the cell name must be text, not {self.name!r}")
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
    """Each letter of the pattern is a unit of two fingers around its own drain, with the source outside.

    `fingers` counts the fingers of each device; the pattern repeats until each device has that many.
    """

    kit: object
    w_um: float = 4.0
    l_um: float = 1.0
    fingers: int | None = None       # default two per letter of the pattern
    pattern: str = "ABBA"
    dummies: int | None = None       # at each row end; default the least that the kit's stress spread allows
    rows: int = 1
    polarity: str = "nmos"
    ring: bool = True
    name: str = ""
    row: MosRow = field(init=False, repr=False)

    def __post_init__(self):
        loaded(self.kit)
        if not isinstance(self.pattern, str) or not re.fullmatch(r"[AB]+", self.pattern):
            raise NavapError(f"pattern must be made of the letters A and B, not '{self.pattern}'")
        if self.pattern.count("A") != self.pattern.count("B"):
            raise NavapError(f"pattern {self.pattern} gives A and B unequal finger counts")
        self.row_pattern = self.pattern * self._repeats()
        if isinstance(self.rows, bool) or not isinstance(self.rows, int) or self.rows < 1:
            raise NavapError(f"rows counts the rows of the pair, a whole number of 1 or more, not {self.rows!r}")
        if self.rows != 1:
            raise NavapError("a two-row common centroid pair is not drawn yet; use rows=1")
        self._body()
        units = [letter for letter in self.row_pattern for _ in range(2)]
        drains = {"A": "DA", "B": "DB"}
        assigned = _assign(units, "S", drains)
        check_matched(assigned, drains, f"pattern {self.row_pattern}")
        self._place(assigned, {"A": "GA", "B": "GB"}, "pair", tracks=["DA", "S", "DB"])
        self._name("DIFFPAIR_", f"{_number(self.w_um, 'W')}_{_number(self.l_um, 'L')}_{self.row_pattern}")

    def _repeats(self):
        """How often the pattern repeats in the row to give each device its fingers."""
        per_pattern = 2 * self.pattern.count("A")
        if self.fingers is None:
            self.fingers = per_pattern
        if isinstance(self.fingers, bool) or not isinstance(self.fingers, int) or self.fingers < 2 \
                or self.fingers % 2:
            raise NavapError(f"each letter of a pattern is a unit of two fingers around its own drain, so each "
                             f"device needs an even number of fingers, not {self.fingers!r}")
        self.kit.refuse_above("fingers", self.fingers)
        if self.fingers % per_pattern:
            raise NavapError(f"pattern {self.pattern} gives each device {per_pattern} fingers and repeats whole, so "
                             f"the fingers of each device must be a multiple of {per_pattern}, not {self.fingers}")
        return self.fingers // per_pattern

    def ports(self):
        return ["DA", "DB", "GA", "GB", "S", self.body]


@dataclass
class Mirror(_Matched):
    kit: object
    ratio: str = "1:2"
    l_um: float = 2.0
    w_um: float = 4.0
    interdigitate: bool = True
    dummies: int | None = None       # at each row end; default the least that the kit's stress spread allows
    polarity: str = "nmos"
    ring: bool = True
    name: str = ""
    row: MosRow = field(init=False, repr=False)

    def __post_init__(self):
        loaded(self.kit)
        parts = str(self.ratio).split(":")
        try:
            self.units = [int(part) for part in parts if re.fullmatch(r"[0-9]+", part.strip())]
        except ValueError:
            self.units = []
        if len(parts) < 2 or len(self.units) != len(parts) or min(self.units) < 1:
            raise NavapError(f"ratio must be positive whole numbers such as 1:2, not '{self.ratio}'")
        self.kit.refuse_above("mirror_units", sum(self.units))
        self._body()

        # one unit is two fingers around its own drain
        names = ["R"] + [f"O{k}" for k in range(1, len(self.units))]
        groups = list(zip(names, self.units))
        drains = {"R": "G", **{f"O{k}": f"D{k}" for k in range(1, len(self.units))}}
        if self.interdigitate:
            try:
                devices = finger_order(groups)
            except NavapError as err:
                raise NavapError(f"ratio {self.ratio} cannot be interdigitated: {err}") from None
            assigned = _assign(devices, "S", drains)
            check_matched(assigned, drains, f"ratio {self.ratio}")
        else:
            devices = [name for name, count in groups for _ in range(2 * count)]
            assigned = _assign(devices, "S", drains)
        self._place(assigned, {name: "G" for name in names}, "mirror")
        self.order = devices
        ratio = "to".join(str(unit) for unit in self.units)
        self._name("MIRROR_", f"{ratio}_{_number(self.w_um, 'W')}_{_number(self.l_um, 'L')}")

    def ports(self):
        return ["G"] + [f"D{k}" for k in range(1, len(self.units))] + ["S", self.body]
