import math
from collections import namedtuple
from dataclasses import dataclass, field

from navap.analysis.polyres import strip_length_um
from navap.errors import NavapError
from navap.kits import loaded
from navap.layout import build_cell
from navap.prims.groups import parse_groups as read_groups
from navap.prims.guardring import GuardRing
from navap.views import write_cell

DUMMY = "dummy"
MIN_BODY_UM2 = 100.0        # body area of one unit, for the R1/R2 ratio budget
MAX_STRIP_UM = 250.0
RING_WIDTH = 0.5

# ROUTING CHANNEL
TRACK_WIDTH = 0.8           # narrowest track, and width of every riser and via window
TRACK_SPACE = 0.4
CHANNEL_MARGIN = 0.3
PIN_LENGTH = 2.0
BUS_INSET = 0.06            # head bus edge inside the poly head
SQUARES_SLACK = 0.5         # wire squares per unit by which two groups may differ

Route = namedtuple("Route", "net group x1 x2 xs offset width")


def parse_groups(text):
    """'R1:4s,R2:2s' -> [('R1', 4), ('R2', 2)]."""
    return read_groups(text, "s", ("P", "N"), "R1:4s,R2:2s")


def centroid_pattern(groups):
    """Unit order of one row, mirror-symmetric about its centre.

    Groups are sorted first so the pattern does not depend on the order they were listed in.
    """
    ordered = sorted(groups, key=lambda g: (-g[1], g[0]))
    odd = [name for name, count in ordered if count % 2]
    if len(odd) > 1:
        raise NavapError(f"a common centroid row holds at most one group with an odd count; "
                         f"{', '.join(odd)} are odd")
    halves = [(name, count // 2) for name, count in ordered if count // 2]
    half = interleave(halves)
    middle = odd[:1]
    return half + middle + half[::-1]


def interleave(groups):
    """Spread each group evenly over the sequence (largest lag first)."""
    total = sum(count for _, count in groups)
    placed = {name: 0 for name, _ in groups}
    order = []
    for step in range(total):
        lag = [((step + 1) * count / total - placed[name], count, name) for name, count in groups
               if placed[name] < count]
        _, _, name = max(lag, key=lambda item: (round(item[0], 9), item[1], [-ord(c) for c in item[2]]))
        placed[name] += 1
        order.append(name)
    return order


def plain_pattern(groups):
    return [name for name, count in groups for _ in range(count)]


@dataclass
class ResArray:
    kit: object
    unit_ohm: float
    groups: str
    centroid: bool = True
    strips: int = 5
    strip_w_um: float = 5.73
    dummies: bool = True
    ring: bool = True
    name: str = ""
    group_list: list = field(init=False)
    strip_l_um: float = field(init=False)

    def __post_init__(self):
        kit = loaded(self.kit)
        if kit.devices.get("resistor") != "sky130_fd_pr__res_xhigh_po":
            raise NavapError(f"ResArray draws SKY130 res_xhigh_po units; kit {kit.name} is not drawn yet")
        self.group_list = parse_groups(self.groups)
        kit.refuse_above("resistor_units", sum(count for _, count in self.group_list))
        if isinstance(self.strips, bool) or not isinstance(self.strips, int) or self.strips < 1:
            raise NavapError("strips must be a positive whole number")
        kit.refuse_above("strips", self.strips)
        try:
            self.unit_ohm = float(self.unit_ohm)
        except (TypeError, ValueError):
            raise NavapError(f"unit value '{self.unit_ohm}' is not a number") from None
        if not (self.unit_ohm > 0 and math.isfinite(self.unit_ohm)):
            raise NavapError("unit value must be a positive resistance in ohms")
        try:
            self.strip_l_um = strip_length_um(kit, self.strip_w_um, self.unit_ohm * self.strips)
        except NavapError as err:
            # the strips of a unit are in parallel, so each carries strips times the unit
            raise NavapError(f"a {self.unit_ohm:g} Ohm unit of {self.strips} parallel strips: {err}; "
                             f"give more strips or a larger unit") from None
        body = self.strips * self.strip_w_um * self.strip_l_um
        if body < MIN_BODY_UM2:
            raise NavapError(f"a {self.unit_ohm:g} Ohm unit of {self.strips} strips has {body:.1f} um2 of body, "
                             f"below {MIN_BODY_UM2:g} um2; use more strips")
        if self.strip_l_um > MAX_STRIP_UM:
            raise NavapError(f"a {self.unit_ohm:g} Ohm unit needs strips {self.strip_l_um:.1f} um long, "
                             f"above {MAX_STRIP_UM:g} um; use fewer strips")
        if not self.name:
            tag = "_".join(f"{name}x{count}" for name, count in self.group_list)
            self.name = f"RESARRAY_{tag}_{round(self.unit_ohm)}{'_CC' if self.centroid else ''}"
        elif not self.name.startswith("RESARRAY_"):
            raise NavapError(f"a resistor array cell name must start with RESARRAY_, not '{self.name}'")

    # PLAN

    @property
    def pattern(self):
        row = centroid_pattern(self.group_list) if self.centroid else plain_pattern(self.group_list)
        return ([DUMMY] + row + [DUMMY]) if self.dummies else row

    @property
    def device(self):
        width = f"{self.strip_w_um:.2f}".replace(".", "p")
        return self.kit.resistor["subckt"].format(w=width)

    def connections(self):
        """Series chains: per unit slot, the net at its bottom and top head."""
        slots = {}
        for name, count in self.group_list:
            positions = [i for i, g in enumerate(self.pattern) if g == name]
            nets = [f"{name}P"] + [f"{name}_{k}" for k in range(1, count)] + [f"{name}N"]
            for k, position in enumerate(positions):
                low, high = nets[k], nets[k + 1]
                slots[position] = (low, high) if k % 2 == 0 else (high, low)
        for position, group in enumerate(self.pattern):
            if group == DUMMY:
                slots[position] = ("SUB", "SUB")
        return [slots[i] for i in range(len(self.pattern))]

    def ports(self):
        return [f"{name}{end}" for name, _ in self.group_list for end in ("P", "N")] + ["SUB"]

    # SPICE

    def spice(self):
        lines = [f".subckt {self.name} {' '.join(self.ports())}"]
        for position, (bottom, top) in enumerate(self.connections()):
            group = self.pattern[position]
            for strip in range(self.strips):
                lines.append(f"xr{position}_{strip} {bottom} {top} SUB {self.device} l={self.strip_l_um:.3f}")
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"

    # LAYOUT

    def _columns(self):
        """Left edges of the unit slots, the unit width and the slot centres."""
        kit = self.kit
        gap = kit.rule("res_to_poly")
        unit_width = self.strips * self.strip_w_um + (self.strips - 1) * gap
        margin = max(kit.rule("implant_tap_enclosure"), kit.rule("res_implant_enclosure"))
        x0 = margin + ((RING_WIDTH + kit.rule("res_to_diff")) if self.ring else 0.0)
        lefts = [x0 + i * (unit_width + gap) for i in range(len(self.pattern))]
        centres = [kit.snap(left + unit_width / 2 - kit.grid_um / 2) for left in lefts]
        return lefts, unit_width, centres

    def _tracks(self, side, centres):
        """Assign each span of one side to a routing track; returns (net, group, x1, x2, track, xs)."""
        spans = {}
        for position, nets in enumerate(self.connections()):
            net = nets[0] if side == "bottom" else nets[1]
            if net == "SUB":
                continue
            spans.setdefault((net, self.pattern[position]), []).append(centres[position])
        placed = []
        ends = []
        for (net, group), xs in sorted(spans.items(), key=lambda item: min(item[1])):
            x1 = min(xs) - (PIN_LENGTH / 2 if len(xs) == 1 else TRACK_WIDTH / 2)
            x2 = max(xs) + (PIN_LENGTH / 2 if len(xs) == 1 else TRACK_WIDTH / 2)
            for track, end in enumerate(ends):
                if end + 1.0 <= x1:
                    ends[track] = x2
                    break
            else:
                track = len(ends)
                ends.append(x2)
            placed.append((net, group, x1, x2, track, xs))
        return placed, len(ends)

    def _channel(self, side, centres, widths):
        """Routes of one side, each with its offset from the row edge and its width, and the channel height.

        A track is as wide as its widest junction, and the tracks beyond it move out by that much.
        """
        spans, count = self._tracks(side, centres)
        heights = [TRACK_WIDTH] * count
        for net, group, x1, x2, track, xs in spans:
            if len(xs) > 1:
                heights[track] = max(heights[track], widths[group])
        offsets = [CHANNEL_MARGIN + sum(heights[:track]) + track * TRACK_SPACE for track in range(count)]
        routes = [Route(net, group, x1, x2, xs, offsets[track], widths[group] if len(xs) > 1 else TRACK_WIDTH)
                  for net, group, x1, x2, track, xs in spans]
        height = 2 * CHANNEL_MARGIN + sum(heights) + max(count - 1, 0) * TRACK_SPACE
        return routes, height

    def _wiring(self, widths):
        """Riser squares and junction track length (um, riser centre to riser centre) of each group."""
        _, _, centres = self._columns()
        risers = {name: 0.0 for name, _ in self.group_list}
        lengths = {name: 0.0 for name, _ in self.group_list}
        for side in ("bottom", "top"):
            routes, _ = self._channel(side, centres, widths)
            for route in routes:
                riser = BUS_INSET + route.offset + TRACK_WIDTH / 2
                risers[route.group] += len(route.xs) * riser / TRACK_WIDTH
                lengths[route.group] += max(route.xs) - min(route.xs)
        return risers, lengths

    def wire_squares(self, widths=None):
        """Squares of met1 riser and met2 junction track in the series path of each group.

        Both metals are 0.125 Ohm/sq on SKY130, so their squares are added as they are.
        """
        widths = self.track_widths() if widths is None else widths
        risers, lengths = self._wiring(widths)
        return {name: risers[name] + lengths[name] / widths.get(name, TRACK_WIDTH) for name, _ in self.group_list}

    def wire_spread(self, widths=None):
        """Largest difference in wire squares per unit between groups."""
        squares = self.wire_squares(widths)
        per_unit = [squares[name] / count for name, count in self.group_list]
        return max(per_unit) - min(per_unit)

    def track_widths(self):
        """Junction track width of each group, so that every group carries the same wire squares per unit.

        The group with the fewest squares per unit keeps the narrowest track and the others are widened.
        Risers are alike except in length to a farther track, which is counted. A group of one unit has
        no junction to widen, so beside a group with junctions it cannot be balanced and is refused.
        """
        counts = dict(self.group_list)
        joined = [name for name, count in self.group_list if count > 1]
        widths = {name: TRACK_WIDTH for name in counts}

        # widening a track moves the tracks beyond it, so repeat until the widths settle
        for _ in range(20):
            risers, lengths = self._wiring(widths)
            if not joined:
                break
            target = min((risers[name] + lengths[name] / TRACK_WIDTH) / counts[name] for name in joined)
            settled = dict(widths)
            for name in joined:
                track = target * counts[name] - risers[name]
                if track <= 0:
                    raise NavapError(f"the risers of group {name} alone exceed the wire squares per unit "
                                     f"of the other groups; its wiring cannot be balanced")
                settled[name] = max(TRACK_WIDTH, self.kit.nearest(lengths[name] / track))
            if settled == widths:
                break
            widths = settled

        spread = self.wire_spread(widths)
        single = [name for name, count in self.group_list if count == 1]
        if spread > SQUARES_SLACK and single and joined:
            raise NavapError(f"group {', '.join(single)} of one unit has no junction to widen, so its wire "
                             f"squares per unit fall {spread:.2f} below the others; use two or more units per group")
        if spread > SQUARES_SLACK:
            raise NavapError(f"wire squares per unit differ by {spread:.2f} between groups, "
                             f"above {SQUARES_SLACK:g}")
        return widths

    def draw(self, drawing, cell=None):
        kit = self.kit
        length = self.strip_l_um
        head = kit.resistor["head_length_um"]
        gap = kit.rule("res_to_poly")
        ring_gap = kit.rule("res_to_diff")

        pitch = self.strip_w_um + gap
        lefts, unit_width, centres = self._columns()
        margin = max(kit.rule("implant_tap_enclosure"), kit.rule("res_implant_enclosure"))
        base = margin + (RING_WIDTH if self.ring else 0.0)
        x0 = lefts[0]

        widths = self.track_widths()
        bottom_routes, bottom_height = self._channel("bottom", centres, widths)
        top_routes, top_height = self._channel("top", centres, widths)
        below = max(ring_gap, bottom_height)
        above = max(ring_gap, top_height)
        y_body = base + below + head
        y_top = y_body + length
        x_end = lefts[-1] + unit_width

        # STRIPS
        for left in lefts:
            for strip in range(self.strips):
                sx = left + strip * pitch
                self._strip(drawing, sx, y_body, cell)
            drawing.box("met1", left + 0.02, y_body - head + BUS_INSET, left + unit_width - 0.02, y_body + 0.025, cell)
            drawing.box("met1", left + 0.02, y_top - 0.025, left + unit_width - 0.02, y_top + head - BUS_INSET, cell)

        # IMPLANTS
        grow = kit.rule("res_implant_enclosure")
        drawing.box("urpm", x0 - grow, y_body - head - grow, x_end + grow, y_top + head + grow, cell)
        grow = kit.rule("res_psd_enclosure")
        drawing.box("psdm", x0 - grow, y_body - head - grow, x_end + grow, y_top + head + grow, cell)

        # ROUTING
        # Risers are TRACK_WIDTH wide and land on a via window TRACK_WIDTH square at the near edge of the
        # track, whatever its width, so that only the track squares differ between groups.
        ring_inner = (x0 - ring_gap, y_body - head - below, x_end + ring_gap, y_top + head + above)
        pins = {}
        for side, routes in (("bottom", bottom_routes), ("top", top_routes)):
            sense = -1 if side == "bottom" else 1
            edge = (y_body - head) if side == "bottom" else (y_top + head)
            bus = edge - sense * BUS_INSET
            for route in routes:
                near = edge + sense * route.offset
                far = near + sense * route.width
                window = near + sense * TRACK_WIDTH
                drawing.box("met2", route.x1, near, route.x2, far, cell)
                for x in route.xs:
                    drawing.box("met1", x - TRACK_WIDTH / 2, bus - sense * 0.5, x + TRACK_WIDTH / 2, window, cell)
                    self._vias(drawing, x - TRACK_WIDTH / 2, min(near, window), x + TRACK_WIDTH / 2,
                               max(near, window), cell)
                if len(route.xs) == 1:
                    pins[route.net] = [("met2", (route.x1, min(near, far), route.x2, max(near, far)))]
            if self.dummies and self.ring:
                ring_edge = ring_inner[1] - RING_WIDTH / 2 if side == "bottom" else ring_inner[3] + RING_WIDTH / 2
                for position, group in enumerate(self.pattern):
                    if group == DUMMY:
                        x = centres[position]
                        drawing.box("met1", x - TRACK_WIDTH / 2, bus - sense * 0.5, x + TRACK_WIDTH / 2, ring_edge, cell)

        if self.ring:
            ring = GuardRing(kit, ring_inner, kind="ptap", width_um=RING_WIDTH, net="SUB")
            pins["SUB"] = ring.draw(drawing, cell)

            # one p+ implant over ring and strips, since the gap between the two would be below psdm.1
            grow = kit.rule("implant_tap_enclosure")
            ox1, oy1, ox2, oy2 = ring.outer
            drawing.box("psdm", ox1 - grow, oy1 - grow, ox2 + grow, oy2 + grow, cell)
        return pins

    def _strip(self, drawing, x, y_body, cell):
        kit = self.kit
        w = self.strip_w_um
        length = self.strip_l_um
        head = kit.resistor["head_length_um"]
        y_top = y_body + length
        drawing.box("poly", x, y_body - head, x + w, y_top + head, cell)
        drawing.box("polyres", x, y_body, x + w, y_top, cell)
        grow = kit.rule("res_npc_enclosure")
        drawing.box("npc", x - grow, y_body - head - grow, x + w + grow, y_top + head + grow, cell)

        # HEAD CONTACTS
        width = kit.rule("res_cont_width")
        contact = kit.rule("res_cont_length")
        pitch = kit.resistor["contact_pitch_um"]
        count = int(math.floor((w - 0.16 + pitch - width) / pitch + 1e-9))
        span = (count - 1) * pitch + width
        start = kit.snap(x + (w - span) / 2 - kit.grid_um / 2)
        for k in range(count):
            cx = start + k * pitch
            drawing.box("licon", cx, y_top, cx + width, y_top + contact, cell)
            drawing.box("licon", cx, y_body - contact, cx + width, y_body, cell)
        enclosure = kit.rule("local_cont_enclosure")
        drawing.box("li", x, y_top - enclosure, x + w, y_top + head, cell)
        drawing.box("li", x, y_body - head, x + w, y_body + enclosure, cell)
        for y1, y2 in ((y_top, y_top + contact), (y_body - contact, y_body)):
            drawing.cuts("mcon", x + 0.1, y1, x + w - 0.1, y2, kit.rule("mcon_size"), kit.rule("mcon_space"), cell)

    def _vias(self, drawing, x1, y1, x2, y2, cell):
        margin = self.kit.rule("met1_via1_enclosure")
        drawing.cuts("via1", x1 + margin, y1 + margin, x2 - margin, y2 - margin,
                     self.kit.rule("via1_size"), self.kit.rule("via1_space"), cell)

    # VIEWS

    def build(self, top=None):
        return build_cell(self.kit, self.name, self.draw, "SUB", top)

    def write(self, spice=None, gds=None, lef=None, top=None):
        drawing, pins = self.build(top)
        write_cell(drawing, pins, self.spice(), self.name, self.ports(), spice, gds, lef, top)
