from dataclasses import dataclass

from navap.errors import NavapError
from navap.prims.guardring import GuardRing

DUMMY = "dummy"
MAX_TRACK_HEIGHT = 3.0     # wider met2 needs 0.28 um spacing (m2.3ab)
TRACK_MARGIN = 0.1         # diffusion height left beside the tracks
HEAD_GAP = 0.3             # diff edge to gate contact
RING_CLEARANCE = 0.4
RING_WIDTH = 0.5


@dataclass(frozen=True)
class Finger:
    device: str            # group letter, or DUMMY
    gate: str
    left: str              # net of the diffusion left of the gate
    right: str


class MosRow:
    """One row of gate fingers whose diffusion runs through the end dummies, in a ring.

    A dummy carries its neighbour's node on both sides and its gate on the ring net, so it is off and
    the active fingers see diffusion edges that are as far away as the dummies make them. Gate nets run
    on met1 above (first gate net) and below (second) the row. Every source and drain net has a met2
    track over the diffusion, reached from each contact column through met1 and via1, and every track
    spans the whole row, so equal nets see equal wiring.
    """

    def __init__(self, kit, polarity, w_um, l_um, fingers, body, ring=True, tracks=None):
        if polarity not in ("nmos", "pmos"):
            raise NavapError(f"polarity must be nmos or pmos, not '{polarity}'")
        self.kit = kit
        self.polarity = polarity
        self.device = kit.devices[polarity]
        self.w = float(w_um)
        self.l = float(l_um)
        self.fingers = list(fingers)
        self.body = body
        self.ring = ring
        self.order = list(tracks) if tracks else None
        self._check()

    # RULES

    def _check(self):
        kit = self.kit
        kit.refuse_above("finger_w_um", self.w)
        kit.refuse_above("gate_l_um", self.l)
        if self.w < 0.42 or self.l < kit.rule("poly_width"):
            raise NavapError(f"{self.device} needs w of at least 0.42 um and l of at least "
                             f"{kit.rule('poly_width')} um, not w={self.w} l={self.l}")
        if abs(kit.nearest(self.w) - self.w) > 1e-9 or abs(kit.nearest(self.l) - self.l) > 1e-9:
            raise NavapError(f"w and l must lie on the {kit.grid_um} um grid")
        if not self.fingers:
            raise NavapError("a row needs at least one finger")
        for finger in self.fingers:
            if finger.device == DUMMY and (finger.gate != self.body or finger.left != finger.right):
                raise NavapError(f"a dummy takes its neighbour's node on both sides and its gate on {self.body}, "
                                 f"not gate {finger.gate} between {finger.left} and {finger.right}")
        if self.order is not None and sorted(self.order) != sorted(self._nets()):
            raise NavapError(f"track order {', '.join(self.order)} does not list the row's nets "
                             f"{', '.join(self._nets())} once each")
        gates = self.gate_nets()
        if len(gates) > 2:
            raise NavapError(f"a row carries at most two gate nets, not {', '.join(gates)}")
        head = max(self.l, kit.rule("cont_size") + 2 * kit.rule("poly_cont_enclosure"))
        if self.pitch - head < kit.rule("poly_space") - 1e-9:
            raise NavapError(f"gate contacts at l={self.l} um are closer than poly.2")
        strap = kit.rule("cont_size") + 2 * kit.rule("local_cont_enclosure")
        if self.pitch - strap < kit.rule("local_space") - 1e-9:
            raise NavapError(f"l={self.l} um leaves no li spacing between contact columns")
        tracks = len(self.track_nets())
        if self._track_share() < self.least_track_height - 1e-9:
            raise NavapError(f"w={self.w} um holds no {tracks} met2 tracks of one via1 each; draw fingers of at "
                             f"least {self._least_width():g} um")

    @property
    def least_track_height(self):
        """One via1 with its met2 enclosure at both ends."""
        kit = self.kit
        return kit.snap(kit.rule("via1_size") + 2 * kit.rule("met2_via1_enclosure"))

    def _track_share(self):
        """Height of each met2 track when the tracks share the diffusion height, on the grid."""
        count = len(self.track_nets())
        share = (self.w - TRACK_MARGIN - (count - 1) * self.kit.rule("met2_space")) / count
        return round(int(share / self.kit.grid_um + 1e-9) * self.kit.grid_um, 6)

    def _least_width(self):
        count = len(self.track_nets())
        return round(count * self.least_track_height + (count - 1) * self.kit.rule("met2_space") + TRACK_MARGIN, 6)

    @property
    def track_height(self):
        """Tracks share the diffusion height, so each column reaches its track through as many via1 as fit."""
        return min(self._track_share(), MAX_TRACK_HEIGHT)

    @property
    def contact_region(self):
        kit = self.kit
        return kit.nearest(kit.rule("cont_size") + 2 * kit.rule("cont_to_gate"))

    @property
    def end_region(self):
        kit = self.kit
        need = kit.rule("diff_cont_enclosure") + kit.rule("cont_size") + kit.rule("cont_to_gate")
        return kit.nearest(max(need, kit.rule("gate_extension")))

    @property
    def pitch(self):
        return self.kit.nearest(self.l + self.contact_region)

    def gate_nets(self):
        nets = []
        for finger in self.fingers:
            if finger.device != DUMMY and finger.gate not in nets:
                nets.append(finger.gate)
        return nets

    def _nets(self):
        nets = []
        for finger in self.fingers:
            for net in (finger.left, finger.right):
                if net not in nets:
                    nets.append(net)
        return nets

    def track_nets(self):
        """Source and drain nets from the bottom track up."""
        return self.order or self._nets()

    def edge_distances(self):
        """(finger, SA, SB) of every finger in um, over the row's one diffusion through the dummies."""
        span = 2 * self.end_region + (len(self.fingers) - 1) * self.pitch + self.l
        placed = []
        for index, finger in enumerate(self.fingers):
            sa = self.end_region + index * self.pitch
            placed.append((finger, sa, span - self.l - sa))
        return placed

    # SPICE

    def spice_lines(self):
        lines = []
        for index, finger in enumerate(self.fingers):
            drain, source = finger.left, finger.right
            lines.append(f"xm{index} {drain} {finger.gate} {source} {self.body} {self.device} "
                         f"w={self.w:g} l={self.l:g}")
        return lines

    # LAYOUT

    def _segments(self):
        """Split the fingers into diffusion islands where neighbours do not share a net."""
        islands = [[self.fingers[0]]]
        for finger in self.fingers[1:]:
            if islands[-1][-1].right == finger.left:
                islands[-1].append(finger)
            else:
                islands.append([finger])
        return islands

    def draw(self, drawing, cell=None):
        """Draw the row with its ring; returns pins (net -> [(metal, box)])."""
        kit = self.kit
        w, l = self.w, self.l
        cont = kit.rule("cont_size")
        gate_nets = self.gate_nets()

        # ISLANDS AND GATES
        # the caller moves the cell to the origin afterwards
        x = y = 0.0
        to_gate = kit.rule("cont_to_gate")
        columns = []                 # (x centre, net)
        gates = []                   # (x left, finger)
        diffs = []
        served = []                  # active fingers that each column feeds
        for island in self._segments():
            start = kit.nearest(x)
            first = island[0]
            columns.append((start + self.end_region - to_gate - cont / 2, first.left))
            active = [finger.device != DUMMY for finger in island]
            served.append(int(active[0]))
            for position, finger in enumerate(island):
                gate_x = start + self.end_region + position * self.pitch
                gates.append((gate_x, finger))
                columns.append((gate_x + l + to_gate + cont / 2, finger.right))
                served.append(active[position] + (active[position + 1] if position + 1 < len(island) else 0))
            end = start + 2 * self.end_region + (len(island) - 1) * self.pitch + l
            diffs.append((start, end))
            x = end + kit.rule("tap_space")

        for x1, x2 in diffs:
            drawing.box("diff", x1, y, x2, y + w, cell)

        # IMPLANT AND WELL
        grow = kit.rule("implant_diff_enclosure")
        implant = "nsdm" if self.polarity == "nmos" else "psdm"
        drawing.box(implant, diffs[0][0] - grow, y - grow, diffs[-1][1] + grow, y + w + grow, cell)

        # GATES
        head_y_top = y + w + HEAD_GAP
        head_y_bottom = y - HEAD_GAP - cont
        enclosure = kit.rule("poly_cont_enclosure")
        head_width = max(l, cont + 2 * kit.rule("poly_cont_side"))
        heads = {}
        for gate_x, finger in gates:
            top = finger.device == DUMMY or gate_nets.index(finger.gate) == 0
            if top:
                cy = head_y_top
                drawing.box("poly", gate_x, y - kit.rule("gate_endcap"), gate_x + l, cy + cont + enclosure, cell)
            else:
                cy = head_y_bottom
                drawing.box("poly", gate_x, cy - enclosure, gate_x + l, y + w + kit.rule("gate_endcap"), cell)
            centre = gate_x + l / 2
            hx1, hx2 = centre - head_width / 2, centre + head_width / 2
            if head_width > l:
                drawing.box("poly", hx1, cy - enclosure, hx2, cy + cont + enclosure, cell)
            drawing.box("licon", centre - cont / 2, cy, centre + cont / 2, cy + cont, cell)
            li = kit.rule("local_cont_enclosure")
            drawing.box("li", centre - cont / 2 - li, cy - li, centre + cont / 2 + li, cy + cont + li, cell)
            if finger.device != DUMMY:
                drawing.box("mcon", centre - cont / 2, cy, centre + cont / 2, cy + cont, cell)
            heads.setdefault((finger.gate if finger.device != DUMMY else DUMMY, top), []).append(centre)

        # NPC BANDS OVER GATE CONTACTS
        npc = kit.rule("npc_cont_enclosure")
        for (net, top), centres in heads.items():
            cy = head_y_top if top else head_y_bottom
            drawing.box("npc", min(centres) - cont / 2 - npc, cy - npc, max(centres) + cont / 2 + npc, cy + cont + npc, cell)

        # GATE TRACKS
        pins = {}
        m1 = kit.rule("met1_mcon_enclosure")
        for (net, top), centres in heads.items():
            if net == DUMMY:
                continue
            cy = head_y_top if top else head_y_bottom
            box = (min(centres) - cont / 2 - m1, cy - m1, max(centres) + cont / 2 + m1, cy + cont + m1)
            drawing.box("met1", *box, cell)
            pins.setdefault(net, []).append(("met1", box))

        # CONTACT COLUMNS
        tracks = self.track_nets()
        space = kit.rule("met2_space")
        height = self.track_height
        span = len(tracks) * height + (len(tracks) - 1) * space
        bottom = kit.nearest(y + (w - span) / 2)
        track_y = {net: round(bottom + k * (height + space), 6) for k, net in enumerate(tracks)}
        cy1 = y + kit.rule("diff_cont_enclosure")
        cy2 = y + w - kit.rule("diff_cont_enclosure")
        li = kit.rule("local_cont_enclosure")
        strap = cont / 2 + m1
        # a column that feeds one finger, beside the dummies, has every other cut of a column that feeds
        # two, so every finger sees the same drop from its track
        most = max(served)
        for (centre, net), feeds in zip(columns, served):
            every = 2 if most == 2 and feeds == 1 else 1
            cx1, cx2 = centre - cont / 2, centre + cont / 2
            drawing.cuts("licon", cx1, cy1, cx2, cy2, cont, kit.rule("cont_space"), cell, every=every)
            drawing.box("li", cx1 - li, cy1 - 0.02, cx2 + li, cy2 + 0.02, cell)
            drawing.cuts("mcon", cx1, cy1, cx2, cy2, kit.rule("mcon_size"), kit.rule("mcon_space"), cell, every=every)
            drawing.box("met1", centre - strap, cy1 - m1, centre + strap, cy2 + m1, cell)
            ty = track_y[net]
            via = kit.rule("via1_size")
            margin = kit.rule("met2_via1_enclosure")
            drawing.cuts("via1", centre - via / 2, ty + margin, centre + via / 2, ty + height - margin,
                         via, kit.rule("via1_space"), cell, every=every)
            # a drain tied to a gate net meets that gate's met1 track
            if net in gate_nets:
                top = gate_nets.index(net) == 0
                reach = head_y_top + cont + m1 if top else head_y_bottom - m1
                drawing.box("met1", centre - strap, min(cy1 - m1, reach), centre + strap, max(cy2 + m1, reach), cell)

        left = min(c for c, _ in columns) - 0.3
        right = max(c for c, _ in columns) + 0.3
        for net in tracks:
            box = (left, track_y[net], right, track_y[net] + height)
            drawing.box("met2", *box, cell)

            # a diode's current enters at its drain track, so none runs along the gate line
            if net in gate_nets:
                pins.setdefault(net, []).insert(0, ("met2", box))
            else:
                pins.setdefault(net, []).append(("met2", box))

        # RING AND DUMMY GATES
        dummy_gates = [g + l / 2 for g, f in gates if f.device == DUMMY]
        extent = (diffs[0][0], y - kit.rule("gate_endcap"), diffs[-1][1], head_y_top + cont + enclosure)
        if self.ring:
            inner = (extent[0] - RING_CLEARANCE - 0.6, head_y_bottom - enclosure - RING_CLEARANCE - 0.4,
                     extent[2] + RING_CLEARANCE + 0.6, extent[3] + RING_CLEARANCE + 0.4)
            inner = tuple(kit.nearest(v) for v in inner)
            kind = "ptap" if self.polarity == "nmos" else "ntap"
            ring = GuardRing(kit, inner, kind=kind, width_um=RING_WIDTH, net=self.body,
                             shared_well=self.polarity == "pmos")
            pins[self.body] = ring.draw(drawing, cell)
            for centre in dummy_gates:
                drawing.box("li", centre - cont / 2 - li, head_y_top - li, centre + cont / 2 + li, inner[3] + RING_WIDTH / 2, cell)
        return pins
