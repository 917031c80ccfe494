import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from navap import kits
from navap.checks.rings import Shapes
from navap.errors import NavapError
from navap.layout import read_gds

SCRIPT = Path(__file__).parent / "magic" / "extract.tcl"
MAGIC_MINUTES = 10
SIM_UNIT_UM = 1e-8           # a .sim "units:" value counts these
SUFFIX = re.compile(r"\.[tn][0-9]+$")
SUBSTRATE = "VSUBS"          # Magic's name for an unlabelled substrate


@dataclass(frozen=True)
class Device:
    model: str
    gate: str
    terminals: frozenset
    l_um: float
    w_um: float
    x_um: float
    y_um: float
    gate_node: str = ""      # the netlist's name for the gate's piece of its net, at "rc"


# MAGIC

def magic_setup(kit):
    """(magic, start-up file) for extracting on `kit`; raises before anything is run or written."""
    if not kit.magicrc:
        raise NavapError(f"kit {kit.name} has no Magic set-up, so it cannot be extracted here")
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise NavapError(f"PDK_ROOT is not set; set it to the folder that holds {kit.process}")
    rcfile = Path(root) / kit.process / kit.magicrc
    if not rcfile.is_file():
        raise NavapError(f"no Magic start-up file {rcfile}; PDK_ROOT must be the folder that holds {kit.process}")
    magic = shutil.which("magic")
    if magic is None:
        raise NavapError("magic is not on PATH")
    return magic, rcfile


def run_magic(kit, gds, cell, workdir, rc):
    """Flat Magic extraction of `cell`; returns the paths of the .sim and .spice files."""
    magic, rcfile = magic_setup(kit)

    # Magic reads one flat cell, so device positions are in the top cell's frame
    layout = read_gds(gds)
    top = layout.cell(cell)
    if top is None:
        raise NavapError(f"{gds} has no cell {cell}")
    top.flatten(-1, True)
    flat = workdir / f"{cell}.gds"
    layout.write(str(flat), db.SaveLayoutOptions())

    spice = workdir / f"{cell}.magic.spice"
    environment = {**os.environ, "NAVAP_GDS": str(flat), "NAVAP_CELL": cell, "NAVAP_RC": "1" if rc else "0",
                   "NAVAP_SPICE": str(spice)}
    command = [magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)]
    try:
        result = subprocess.run(command, cwd=workdir, env=environment, capture_output=True, text=True,
                                timeout=60 * MAGIC_MINUTES)
    except subprocess.TimeoutExpired:
        raise NavapError(f"magic did not finish {cell} within {MAGIC_MINUTES} minutes") from None
    (workdir / "magic.log").write_text(result.stdout + result.stderr)
    sim = workdir / f"{cell}.sim"
    if result.returncode != 0 or not sim.is_file() or not spice.is_file():
        raise NavapError(f"magic failed on {cell} (exit {result.returncode}); see {workdir / 'magic.log'}")
    return sim, spice


# DEVICES

def read_unit(path):
    """Length of one unit of a .sim file, in um."""
    lines = Path(path).read_text().splitlines()
    header = re.match(r"\|\s*units:\s*([0-9.]+)", lines[0]) if lines else None
    if not header:
        raise NavapError(f"{path}: no units line")
    return float(header.group(1)) * SIM_UNIT_UM


def read_sim(path):
    """Devices of a .sim file in file order, with the position Magic gives each."""
    unit = read_unit(path)
    lines = Path(path).read_text().splitlines()
    devices = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.startswith("x "):
            continue
        words = line.split()
        fields = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        try:
            gate, first, second, model = plain[0], plain[1], plain[2], plain[-1]
            devices.append(Device(model, gate, frozenset((first, second)), float(fields["l"]) * unit,
                                  float(fields["w"]) * unit, float(fields["x"]) * unit, float(fields["y"]) * unit))
        except (IndexError, KeyError, ValueError):
            raise NavapError(f"{path}:{number}: cannot read device line '{line}'") from None
    return devices


def spice_devices(lines):
    """(line index, Device without position) of every X line of a flat Magic netlist."""
    found = []
    for index, line in enumerate(lines):
        if not line.startswith("X"):
            continue
        words = line.split()
        fields = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        if len(plain) != 6 or "l" not in fields or "w" not in fields:
            raise NavapError(f"line {index + 1}: not a four-terminal device: '{line}'")
        drain, gate, source, model = (SUFFIX.sub("", plain[1]), SUFFIX.sub("", plain[2]),
                                      SUFFIX.sub("", plain[3]), plain[5])
        found.append((index, Device(model, gate, frozenset((drain, source)), float(fields["l"]),
                                    float(fields["w"]), 0.0, 0.0, plain[2])))
    return found


def read_nodes(path, unit):
    """Positions of the net pieces that extresist writes (rnode lines), in um."""
    nodes = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if line.startswith("rnode "):
            words = line.split()
            try:
                nodes[words[1].strip('"')] = (float(words[4]) * unit, float(words[5]) * unit)
            except (IndexError, ValueError):
                raise NavapError(f"{path}:{number}: cannot read '{line}'") from None
    return nodes


def pair_devices(sim, spice, nodes=None):
    """Positions matched to netlist lines, which Magic writes in the same order; any disagreement is an error.

    Fingers of one device share their nets, so at "c" only their count and sizes can be compared. At "rc"
    each gate has its own piece of the gate net, and that piece must lie on the gate at the position given.
    """
    if len(sim) != len(spice):
        raise NavapError(f"magic wrote {len(sim)} devices to the .sim file and {len(spice)} to the netlist")
    for placed, (index, device) in zip(sim, spice):
        same = (placed.model == device.model and placed.gate == device.gate
                and placed.terminals == device.terminals
                and abs(placed.l_um - device.l_um) < 1e-3 and abs(placed.w_um - device.w_um) < 1e-3)
        if same and nodes is not None:
            if device.gate_node not in nodes:
                raise NavapError(f"netlist line {index + 1}: no position for gate node {device.gate_node}")
            x, y = nodes[device.gate_node]
            dx, dy = x - placed.x_um, y - placed.y_um
            inside = lambda along, across: -1e-3 <= dx <= along + 1e-3 and -1e-3 <= dy <= across + 1e-3
            same = inside(placed.l_um, placed.w_um) or inside(placed.w_um, placed.l_um)
        if not same:
            raise NavapError(f"netlist line {index + 1} ({device.gate}, {sorted(device.terminals)}) does not match "
                             f"the device at {placed.x_um:.3f}, {placed.y_um:.3f} um in the .sim file")
    return [(index, placed) for placed, (index, _) in zip(sim, spice)]


# DIFFUSION EDGES

class Edges:
    """Distance from each gate to the diffusion edges on both sides along its channel."""

    def __init__(self, kit, layout, cell):
        shapes = Shapes(kit, layout, cell)
        self.dbu = layout.dbu
        self.diff = shapes["diff"]
        self.gates = self.diff & shapes["poly"]

    def gate(self, device):
        """(gate box in dbu, True when the channel runs along x) of the gate whose lower left corner Magic reports."""
        dbu = self.dbu
        x, y = int(round(device.x_um / dbu)), int(round(device.y_um / dbu))
        probe = db.Region(db.Box(x, y, x + 1, y + 1))
        hits = list(self.gates.interacting(probe).each())
        if len(hits) != 1:
            raise NavapError(f"no single gate at {device.x_um:.3f}, {device.y_um:.3f} um")
        gate = hits[0].bbox()
        if hits[0].area() != gate.area():
            raise NavapError(f"the gate at {device.x_um:.3f}, {device.y_um:.3f} um is not a rectangle")
        along_x = abs(gate.width() * dbu - device.l_um) < 1e-3
        if not along_x and abs(gate.height() * dbu - device.l_um) > 1e-3:
            raise NavapError(f"the gate at {device.x_um:.3f}, {device.y_um:.3f} um is not {device.l_um} um long")
        return gate, along_x

    def sa_sb(self, device):
        """(sa, sb) in um for the gate whose lower left corner Magic reports."""
        dbu = self.dbu
        gate, along_x = self.gate(device)

        # the diffusion under and beside the gate must be a rectangle across the whole width
        island = self.diff.interacting(db.Region(gate))
        frame = island.bbox()
        if along_x:
            band = db.Box(frame.left, gate.bottom, frame.right, gate.top)
        else:
            band = db.Box(gate.left, frame.bottom, gate.right, frame.top)
        piece = [p for p in (island & db.Region(band)).merged().each() if p.bbox().contains(gate.center())]
        if len(piece) != 1 or piece[0].area() != piece[0].bbox().area():
            raise NavapError(f"the diffusion of the gate at {device.x_um:.3f}, {device.y_um:.3f} um is not "
                             f"a rectangle, so its SA and SB are not defined")
        box = piece[0].bbox()
        if along_x:
            return (gate.left - box.left) * dbu, (box.right - gate.right) * dbu
        return (gate.bottom - box.bottom) * dbu, (box.top - gate.top) * dbu


# OFF CHANNELS

def split_off_channels(lines, placed, nodes, edges):
    """Give each side of a device whose source and drain are one node its own node; returns the count split.

    Magic's resistance extraction gives such a device (a dummy, whose both sides carry one net) a single
    terminal node and joins it to the diffusion on both sides, which puts a wire through the off channel.
    Each resistor at that node is kept on the side of the gate where its other node lies, and the far
    side's resistors and the device's second terminal move to a node of their own.
    """
    split = 0
    for index, device in placed:
        words = lines[index].split()
        node = words[1]
        if node != words[3]:
            continue
        if sum(1 for line in lines if line.startswith("X") and node in line.split()[1:5]) != 1:
            raise NavapError(f"netlist line {index + 1}: node {node} is a terminal of more than this device")
        gate, along_x = edges.gate(device)
        dbu = edges.dbu
        # a piece of the net lies on the side of the gate's centre line where Magic places its node
        centre = gate.center().x if along_x else gate.center().y
        far = []
        near = 0
        for number, line in enumerate(lines):
            parts = line.split()
            if not line.startswith("R") or node not in parts[1:3]:
                continue
            other = parts[2] if parts[1] == node else parts[1]
            if other not in nodes:
                raise NavapError(f"netlist line {number + 1}: no position for node {other}")
            at = nodes[other][0 if along_x else 1] / dbu
            if abs(at - centre) < 0.5:
                raise NavapError(f"netlist line {number + 1}: node {other} lies on the centre line of the gate of "
                                 f"line {index + 1}, so its side is not known")
            if at < centre:
                near += 1
            else:
                far.append(number)
        if not near or not far:
            continue
        apart = f"{node}_far"
        for number in far:
            parts = lines[number].split()
            lines[number] = " ".join(apart if word == node else word for word in parts)
        words[3] = apart
        lines[index] = " ".join(words)
        split += 1
    return split


# NETLIST

def schematic_ports(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise NavapError(f"{path} has no subcircuit {cell}")
    return match.group(1).split()


def with_ports(lines, cell, ports):
    """Netlist lines with the subcircuit header of `cell` in the schematic's port order."""
    header = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.IGNORECASE)]
    if len(header) != 1:
        raise NavapError(f"magic's netlist has no single subcircuit {cell}")
    end = header[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    found = " ".join(line.lstrip("+") for line in lines[header[0]:end]).split()[2:]
    if sorted(found) != sorted(ports):
        raise NavapError(f"magic's ports of {cell} ({' '.join(found)}) are not the schematic's ({' '.join(ports)})")
    return lines[:header[0]] + [f".subckt {cell} {' '.join(ports)}"] + lines[end:]


def annotate(kit, gds, cell, schematic, out, rc=False, workdir=None):
    """Write `out`: Magic's flat netlist of `cell`, each MOS with the SA and SB of its drawn diffusion."""
    out = Path(out)
    ports = schematic_ports(schematic, cell)
    with tempfile.TemporaryDirectory(prefix="navap-extract-") as scratch:
        folder = Path(workdir) if workdir else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        sim, spice = run_magic(kit, gds, cell, folder, rc)
        lines = spice.read_text().splitlines()
        positions = read_sim(sim)
        nodes = None
        if rc:
            unit = read_unit(sim)
            nodes = read_nodes(folder / f"{cell}.res.ext", unit)
        placed = pair_devices(positions, spice_devices(lines), nodes)

        layout = read_gds(folder / f"{cell}.gds")
        edges = Edges(kit, layout, layout.cell(cell))
        if rc:
            split_off_channels(lines, placed, nodes, edges)
        for index, device in placed:
            sa, sb = edges.sa_sb(device)
            lines[index] += f" sa={sa:.6g} sb={sb:.6g}"

    lines = with_ports(lines, cell, ports)

    # an unlabelled substrate is the chip's ground, not a floating node
    if SUBSTRATE not in ports:
        lines = [" ".join("0" if word == SUBSTRATE else word for word in line.split()) if line[:1] in "CRX" else line
                 for line in lines]
    text = f"* {cell}: Magic's extraction with the SA and SB of each device, written by navap.extract\n"
    text += "\n".join(line for line in lines if not line.startswith("* NGSPICE")) + "\n"

    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m navap.extract",
                                     description="Magic extraction of one cell with the SA and SB of each device")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--schematic", required=True, help="SPICE file whose subcircuit sets the port order")
    parser.add_argument("--out", required=True)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--rc", action="store_true", help="extract wire resistance too")
    args = parser.parse_args(argv)
    try:
        annotate(kits.load(args.kit), args.gds, args.cell, args.schematic, args.out, rc=args.rc)
    except NavapError as err:
        print(f"navap: {err}", file=sys.stderr)
        return 1
    print(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
