import ast
import math
import os
import re
import shutil
import statistics
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Import navap from this tree ahead of any installed copy, so the study describes the checked-out cell.
sys.path.insert(0, str(ROOT))

from navap import kits  # noqa: E402
from navap.blocks.vcii import Vcii, instances, sizing  # noqa: E402
from navap.build import blocks  # noqa: E402
from studies.runs import StudyError, simulate, table  # noqa: E402

BENCH = ROOT / "benches" / "vcii.sp"
RESULTS = ROOT / "studies" / "vcii_results.txt"
WORKERS = 3                       # a signoff run shares the machine
VDD = 1.8
IREF_UA = 10.0

# CORNERS
CORNERS = {                       # process, temperature, resistor and capacitor corner, rescap file
    "tt": ("tt", 27, "nom", "res_typical__cap_typical"),
    "ss_hot_lowrc": ("ss", 125, "low", "res_low__cap_low"),
}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")

# HOT CROSSING
HOT = "ss_hot_lowrc"
HOT_CELL = "allpass_hot"
FOLLOWER_UNITS = (6, 7, 8, 10)
MIRROR_UNITS = (4, 5, 6)
AGND_LEVELS = tuple(round(0.95 + 0.025 * step, 3) for step in range(9))
AMPLITUDES_UA = (20, 40)
STRETCH_UA = 40
FO_HZ = 636.6e3
CASES = ("CM", "TI", "CM 2p", "TI 2p")
THD_LIMIT = 1.0                   # thd_20ua, and thd_40ua as a stretch row
CUTOFF = 0.05                     # of the device's own quiescent current
BIAS_WINDOW = (0.85, 1.15)        # supply current over the sizing's count of 10 uA units

# POWER
BRANCHES = {                      # devices that draw from VDD
    "bias generator": ("mpref", "mpnb", "mpncas", "mppcas"),
    "Y stage": ("mpy",),
    "servo and level shift": ("mps1", "mps2", "mls"),
    "X1 copy": ("mpx1",),
    "X2 copy": ("mpx2",),
    "Z buffer core": ("mpf1", "mpf2"),
    "Z output": ("mpzo",),
}
SUPPLY_TOLERANCE = 0.01

# MISMATCH
SAMPLES = 40
NFET = "sky130_fd_pr__nfet_01v8"
PROBED = ("mny", "mnx1", "mcy", "mcx1")
QUANTITIES = ("id", "gm", "gds", "vgs", "vth", "vds", "vdsat")
SWITCHED_TERM = f"sw_mm_vth0_{NFET}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
MISMATCH_ROWS = ("DC copy ratio", "beta at 10 kHz")

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
THD_LINE = re.compile(r"^thd (\d+) (\d+) = (\S+)\s*$")
DEVICE_LINE = re.compile(r"^device (\w+) (\d+) = (\S+)\s*$")

THD_DECK = """\
* vcii study: THD of {cell} at fo
.param agnd = {agnd}
.param cin = 0
.param rsense = 1m
.param rstrap = 1t
.param iamp = 0

* DUT
xdut vdd 0 agnd iref iin iout r3n vout {cell}
vdd vdd 0 {{vdd}}
vagnd agnd 0 {{agnd}}
iref iref 0 {iref}u
iin 0 iin dc 0 sin(0 {{iamp}} {fo})
cin iin 0 {{cin}}
rsense iout isense {{rsense}}
vsense isense agnd 0
rstrap r3n agnd {{rstrap}}

* DEVICE TRACES
* saved from the netlist, because a save command of the control section points at the devices of the
* circuit before reset, and their values stay at the operating point
{saves}

.options noopiter noinit num_threads=1

.control
set noaskquit
set wr_singlescale
set wr_vecnames
op
let idd = -1e6*i(vdd)
echo "supply_ua = $&idd"

* THD AT FO
* Even cases are current mode and odd cases transimpedance, and cases 2 and 3 have 2 pF on IIN, as in
* benches/allpass.sp. Each runs two and a half periods from the operating point, and THD takes harmonics
* 1 to 9 of the last period from direct sums on 128 points a period, with the period's mean taken off first.
let period = 1/{fo}
let step = period/128
let stop = 2.5*period
set tstep = "$&step"
set tstop = "$&stop"
foreach amp {amplitudes}
  set peak = "{{$amp}}u"
  foreach case 0 1 2 3
    alterparam iamp = $peak
    alterparam cin = 0
    alterparam rsense = 1m
    alterparam rstrap = 1t
    if $case gt 1
      alterparam cin = 2p
    end
    if $case eq 1 or $case eq 3
      alterparam rsense = 1t
      alterparam rstrap = 1m
    end
    reset
    tran $tstep $tstop 0 $tstep
    if $amp eq {stretch}
      set traces = "devices{{$case}}.txt"
      wrdata $traces {vectors}
    end
    if $case eq 1 or $case eq 3
      let y = v(vout) - v(agnd)
    else
      let y = i(vsense)
    end
    linearize y
    let tp = time/time[1]/128
    let w = tp gt 1.5001
    let yac = w*(y - mean(w*y)/mean(w))
    let h1 = mean(yac*sin(2*pi*tp))^2 + mean(yac*cos(2*pi*tp))^2
    let hsum = 0
    let k = 2
    while k lt 10
      let hsum = hsum + mean(yac*sin(2*pi*k*tp))^2 + mean(yac*cos(2*pi*k*tp))^2
      let k = k + 1
    end
    let thd = 100*sqrt(hsum/h1)
    echo "thd $amp $case = $&thd"
  end
end
.endc

.end
"""

POWER_DECK = """\
* vcii study: operating point of {cell}
.param agnd = {agnd}

* DUT
* X outputs held at AGND, Z into 2.5 kOhm to AGND, as on benches/vcii.sp
xdut {ports} {cell}
vdd vdd 0 {{vdd}}
vss vss 0 0
vagnd agnd 0 {{agnd}}
iref iref 0 {iref}u
iin 0 y dc 0
cy y 0 2p
{loads}
rz z agnd 2.5k

.options noopiter num_threads=1

.control
op
let idd = -1e6*i(vdd)
echo "supply_ua = $&idd"
{probes}
.endc

.end
"""


# DECKS
def models():
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    if not (folder / "continuous" / "models_fet.spice").is_file():
        raise StudyError(f"no SKY130 continuous models under {folder}")
    return folder


def header(corner, seed=None):
    """Model includes of a corner; a seed turns on the kit's mismatch terms with that seed."""
    process, temperature, rc, rescap = CORNERS[corner]
    folder = models()
    lines = [f".param MC_MM_SWITCH={0 if seed is None else 1}", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {folder}/continuous/parameters_fet_{process}.spice",
             f".include {folder}/continuous/parameters_res_{rc}.spice",
             f".include {folder}/continuous/parameters_cap_{rc}.spice"]
    lines += [f".include {folder}/continuous/{name}.spice" for name in MODEL_FILES]
    lines += [f".include {folder}/corners/{process}.spice",
              f".include {folder}/corners/{process}/specialized_cells.spice",
              f".include {folder}/rescap/{rescap}.spice",
              f".include {folder}/rescap/{rescap}__lin.spice",
              f".option seed={1 if seed is None else seed}", f".temp {temperature}", f".param vdd={VDD}"]
    return "\n".join(lines) + "\n"


def assemble(deck, corner, cells, seed=None):
    title, body = deck.split("\n", 1)
    return f"{title}\n{header(corner, seed)}\n{cells}\n{body}"


def resized(follower_units=None, mirror_units=None):
    table = dict(sizing("sky130"))
    if follower_units is not None:
        table["follower_units"] = follower_units
    if mirror_units is not None:
        table["mirror_units"] = mirror_units
    return table


def conveyors(kit, follower_units=None, mirror_units=None):
    """Both conveyors of the block at the given unit counts."""
    table = resized(follower_units, mirror_units)
    return {"vcii": Vcii(kit, sizes=table), "vcii_1x": Vcii(kit, name="vcii_1x", outputs=1, sizes=table)}


def hot_block(kit, follower_units=None, mirror_units=None):
    """allpass_hot as make build draws it, with both conveyors at the given unit counts."""
    block = blocks(kit)[HOT_CELL]
    block.cells.update(conveyors(kit, follower_units, mirror_units))
    return block


def probe(kit, path, device, instance, quantity):
    return f"@m.{path}x{instance}.m{kit.devices[device.kind]}[{quantity}]"


def monitors(kit, block):
    """One instance of every transistor in the block (gate capacitors left out), by label."""
    found = {}
    groups = [("splitter", "xdut.", block.devices())]
    groups += [(label, f"xdut.{name}.x1.", block.cells[cell].devices())
               for label, name, cell in (("vcii1", "xvcii1", "vcii"), ("vcii2", "xvcii2", "vcii_1x"))]
    for label, path, devices in groups:
        for device in devices:
            if device.kind == "capacitor" or device.nodes[0] == device.nodes[2]:
                continue
            found[f"{label} {device.name}"] = {quantity: probe(kit, path, device, instances(device)[0], quantity)
                                               for quantity in ("vds", "vdsat", "id")}
    return found


def thd_deck(kit, block, agnd):
    vectors = [vector for probes in monitors(kit, block).values() for vector in probes.values()]
    saves = "\n".join(".save " + ("all " if start == 0 else "") + " ".join(vectors[start:start + 12])
                      for start in range(0, len(vectors), 12))
    deck = THD_DECK.format(cell=HOT_CELL, agnd=f"{agnd:.3f}", iref=f"{IREF_UA:g}", fo=f"{FO_HZ / 1e3:g}k",
                           saves=saves, amplitudes=" ".join(str(amplitude) for amplitude in AMPLITUDES_UA),
                           stretch=STRETCH_UA, vectors=" ".join(vectors))
    return assemble(deck, HOT, block.netlist())


def power_deck(kit, cell):
    agnd = cell.agnd_v
    ports = " ".join(port.lower() for port in cell.ports())
    loads = "\n".join(f"v{port} {port} agnd 0" for port in ("x1", "x2")[:cell.outputs])
    probes = []
    for device in vdd_devices(cell):
        for number, instance in enumerate(instances(device)):
            probes += [f"let current = 1e6*{probe(kit, 'xdut.x1.', device, instance, 'id')}",
                       f'echo "device {device.name} {number} = $&current"']
    deck = POWER_DECK.format(cell=cell.name, agnd=f"{agnd:.3f}", ports=ports, iref=f"{IREF_UA:g}", loads=loads,
                             probes="\n".join(probes))
    return assemble(deck, "tt", cell.spice())


def mismatch_deck(kit, cell, seed):
    """benches/vcii.sp with the operating point of the Y shunt, the X1 copy and their cascodes printed."""
    bench = BENCH.read_text()
    anchor = "\n.control\nop\n"
    if bench.count(anchor) != 1:
        raise StudyError(f"{BENCH.relative_to(ROOT)} no longer opens its control section with op")
    devices = {device.name: device for device in cell.devices()}
    lines = []
    for name in PROBED:
        for quantity in QUANTITIES:
            lines += [f"let probe = {probe(kit, 'xdut.x1.', devices[name], name, quantity)}",
                      f'echo "{name}_{quantity} = $&probe"']
    return assemble(bench.replace(anchor, anchor + "\n".join(lines) + "\n"), "tt", cell.spice(), seed)


# READING
def values(log, names, where):
    found = {}
    for line in log.splitlines():
        if match := VALUE.match(line):
            found.setdefault(match[1].lower(), match[2])
    result = {}
    for name in names:
        try:
            result[name] = float(found[name])
        except (KeyError, ValueError):
            raise StudyError(f"{name} is missing or unreadable in {where}: {found.get(name)!r}") from None
        if not math.isfinite(result[name]):
            raise StudyError(f"{name} is {result[name]} in {where}")
    return result


def read_thd(log, where):
    """THD in percent by peak current and case; every case of every amplitude must be there once."""
    found = {}
    for line in log.splitlines():
        if match := THD_LINE.match(line.strip()):
            key = (int(match[1]), int(match[2]))
            if key in found:
                raise StudyError(f"THD of {key} is printed twice in {where}")
            try:
                found[key] = float(match[3])
            except ValueError:
                raise StudyError(f"THD of {key} reads {match[3]!r} in {where}") from None
    for amplitude in AMPLITUDES_UA:
        for case in range(len(CASES)):
            value = found.get((amplitude, case))
            if value is None:
                raise StudyError(f"no THD at {amplitude} uA, case {CASES[case]}, in {where}")
            if not math.isfinite(value) or value < 0:
                raise StudyError(f"THD at {amplitude} uA, case {CASES[case]}, is {value} in {where}")
    return found


def worst_case(thd, amplitude):
    """The case of highest THD at one peak current, and its THD."""
    case = max(range(len(CASES)), key=lambda case: thd[amplitude, case])
    return case, thd[amplitude, case]


def read_traces(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no ngspice table at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise StudyError(f"{path} holds {max(len(lines) - 1, 0)} time points")
    heads = [head.lower() for head in lines[0]]
    if heads[0] != "time" or len(set(heads)) != len(heads):
        raise StudyError(f"{path} does not start with time and one column a vector")
    columns = [[] for _ in heads]
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(heads):
            raise StudyError(f"line {number} of {path} has {len(row)} columns, not {len(heads)}")
        for column, cell in zip(columns, row):
            try:
                value = float(cell)
            except ValueError:
                raise StudyError(f"line {number} of {path} holds {cell!r}") from None
            if not math.isfinite(value):
                raise StudyError(f"line {number} of {path} holds {cell}")
            column.append(value)
    return dict(zip(heads, columns))


def swings(traces, probes, start_s):
    """Per device: saturation margin (vds - vdsat) at the operating point and its least value from
    start_s on, and the least current there over the operating point's."""
    time_s = traces["time"]
    window = [index for index, moment in enumerate(time_s) if moment >= start_s]
    if not window or time_s[0] != 0:
        raise StudyError(f"the traces do not start at the operating point and reach {start_s:g} s")
    found = {}
    for label, vectors in probes.items():
        try:
            vds, vdsat, current = (traces[vectors[quantity].lower()] for quantity in ("vds", "vdsat", "id"))
        except KeyError as missing:
            raise StudyError(f"no trace {missing} of {label}") from None
        if current[0] == 0:
            raise StudyError(f"{label} carries no current at the operating point")
        found[label] = {"op_margin": vds[0] - vdsat[0],
                        "margin": min(vds[index] - vdsat[index] for index in window),
                        "current": min(abs(current[index]) for index in window) / abs(current[0])}
    return found


def limiting(devices):
    """Devices that cut off, devices that leave saturation (of those saturated at the operating point) and
    devices in triode at the operating point, each worst first."""
    if not devices:
        raise StudyError("no devices to judge")
    cut = sorted((device["current"], label) for label, device in devices.items() if device["current"] < CUTOFF)
    left = sorted((device["margin"], label) for label, device in devices.items()
                  if device["op_margin"] > 0 and device["margin"] < 0)
    triode = sorted((device["op_margin"], label) for label, device in devices.items() if device["op_margin"] <= 0)
    return {"cut": [(label, share) for share, label in cut], "left": [(label, margin) for margin, label in left],
            "triode": [(label, margin) for margin, label in triode]}


def unit_count(table, outputs):
    """10 uA units that one VCII draws from VDD: bias generator, Y source, servo and shift, X copies and Z."""
    return (4 + table["mirror_units"] + table["follower_units"] + table["servo_units"] + table["shift_units"]
            + outputs * table["mirror_units"] + 2 * table["z_fold_units"] + table["z_source_units"])


def settled(supply_ua, units, where):
    """Checks that the supply current belongs to the biased state, because a transient from a wrong
    operating point still prints a THD."""
    ratio = supply_ua / (units * IREF_UA)
    if not BIAS_WINDOW[0] <= ratio <= BIAS_WINDOW[1]:
        raise StudyError(f"supply current {supply_ua:.1f} uA is {ratio:.3f} of {units} units in {where}")
    return ratio


def vdd_devices(cell):
    return [device for device in cell.devices() if device.kind != "capacitor" and "VDD" in (device.nodes[0], device.nodes[2])]


def read_currents(log, cell, where):
    """Drain current of every instance on VDD, summed per device, in uA."""
    found = {}
    for line in log.splitlines():
        if match := DEVICE_LINE.match(line.strip()):
            key = (match[1], int(match[2]))
            try:
                found[key] = float(match[3])
            except ValueError:
                raise StudyError(f"{match[1]} {match[2]} reads {match[3]!r} in {where}") from None
    currents = {}
    for device in vdd_devices(cell):
        parts = [found.get((device.name, number)) for number in range(len(instances(device)))]
        if any(part is None or not math.isfinite(part) for part in parts):
            raise StudyError(f"the current of {device.name} is missing or unreadable in {where}")
        currents[device.name] = sum(parts)
    return currents


def branch_split(currents):
    """Currents summed per branch; every device must fall in exactly one branch."""
    owner = {}
    for branch, names in BRANCHES.items():
        for name in names:
            owner[name] = branch
    stray = sorted(set(currents) - set(owner))
    if stray:
        raise StudyError(f"no branch holds {', '.join(stray)}")
    split = {}
    for name, current in currents.items():
        split[owner[name]] = split.get(owner[name], 0.0) + current
    return split


def agrees(total_ua, supply_ua, where):
    if not supply_ua > 0 or abs(total_ua - supply_ua) > SUPPLY_TOLERANCE * supply_ua:
        raise StudyError(f"the branches sum to {total_ua:.2f} uA and the supply reads {supply_ua:.2f} uA in {where}")
    return (total_ua - supply_ua) / supply_ua


# KIT MISMATCH
def vt_slope(text, device):
    """Sigma of one device's Vt times sqrt(W L), in V um, from models_global.spice."""
    found = re.findall(rf"^\+\s*sw_mm_vth0_{device}\s*=\s*(\S+)", text, re.M)
    if len(found) != 1:
        raise StudyError(f"sw_mm_vth0_{device} is set {len(found)} times in the kit's global parameters")
    try:
        slope = float(found[0])
    except ValueError:
        raise StudyError(f"sw_mm_vth0_{device} reads {found[0]!r}") from None
    if not slope > 0:
        raise StudyError(f"sw_mm_vth0_{device} is {slope}")
    return slope


def arithmetic(expression, names):
    """Value of a kit expression of numbers, the given names, + - * / and parentheses."""
    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div)):
            left, right = value(node.left), value(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.nan}[type(node.op)]
        raise StudyError(f"cannot evaluate '{expression}'")

    try:
        return value(ast.parse(expression, mode="eval"))
    except SyntaxError:
        raise StudyError(f"cannot evaluate '{expression}'") from None


def vt_scale(text, device, w_um, l_um):
    """The factor that models_fet.spice puts on the device's Vt shift at one size. The subcircuit's only
    switched mismatch term must be its Vt term, so the slope of models_global.spice is the whole story."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", device]]
    if len(starts) != 1:
        raise StudyError(f"the kit's models hold {len(starts)} subcircuits {device}")
    block = []
    for line in lines[starts[0] + 1:]:
        if line.split()[:1] == [".ends"]:
            break
        if not line.lstrip().startswith("*"):
            block.append(line.replace(" ", ""))
    else:
        raise StudyError(f"subcircuit {device} has no .ends")
    switched = [line for line in block if "MC_MM_SWITCH" in line]
    if len(switched) != 1 or SWITCHED_TERM not in switched[0] or not switched[0].startswith("+swx_vth="):
        raise StudyError(f"{device} carries mismatch terms other than its Vt term: {switched}")
    scales = [match[1] for line in block if (match := re.match(r"^\+delvto=\{swx_vth\*(.+)\}$", line))]
    if len(scales) != 1:
        raise StudyError(f"{device} has {len(scales)} delvto lines of the form swx_vth*(...)")
    scale = arithmetic(scales[0], {"w": w_um, "l": l_um})
    if not math.isfinite(scale) or scale <= 0:
        raise StudyError(f"the Vt factor of {device} at {w_um} x {l_um} um is {scale}")
    return scale


def pair_sigma_v(slope, scale, w_um, l_um):
    """Sigma of the Vt difference of two devices of one size, in V."""
    return math.sqrt(2) * slope * scale / math.sqrt(w_um * l_um)


def copy_sigma(gm_id, pair_v, sigma_dbeta=0.0, weight=1.0, gds_id=0.0, cascode_v=0.0):
    """Relative sigma of a copy ratio: sqrt((weight gm/ID sigma_dVt)^2 + sigma_dbeta^2), and the cascode
    pair's Vt difference seen through the output conductance of the copies. The weight is 1 for the DC
    current and 1/2 for the small-signal gain, whose gm goes with sqrt(ID) at fixed W/L in strong inversion."""
    return math.sqrt((weight * gm_id * pair_v) ** 2 + sigma_dbeta ** 2 + (gds_id * cascode_v) ** 2)


def relative_sigma(samples):
    if len(samples) < 2:
        raise StudyError(f"a sigma needs two or more samples, not {len(samples)}")
    mean = statistics.fmean(samples)
    if not mean > 0:
        raise StudyError(f"the samples average {mean}")
    return statistics.stdev(samples) / mean


def read_mismatch(text):
    """Hand and Monte Carlo sigma in percent per row of the MISMATCH table of a results file."""
    found = {}
    for line in text.splitlines():
        for name in MISMATCH_ROWS:
            if line.strip().startswith(name):
                words = line.strip()[len(name):].split()
                try:
                    hand, sampled = float(words[0]), float(words[1])
                except (IndexError, ValueError):
                    raise StudyError(f"the {name} row reads '{line.strip()}'") from None
                if name in found:
                    raise StudyError(f"the {name} row is there twice")
                if not (hand > 0 and sampled > 0 and math.isfinite(hand) and math.isfinite(sampled)):
                    raise StudyError(f"the {name} row holds {hand} and {sampled}")
                found[name] = (hand, sampled)
    missing = [name for name in MISMATCH_ROWS if name not in found]
    if missing:
        raise StudyError(f"no {', '.join(missing)} row in the results")
    return found


# RUNS
def timed(kind, folder, deck, clock):
    start = time.monotonic()
    log = simulate(folder, deck)
    clock.append((kind, time.monotonic() - start))
    return log


def hot_point(work, kit, clock, follower_units, mirror_units, agnd):
    folder = work / f"hot_f{follower_units}_m{mirror_units}_{agnd:.3f}"
    table = resized(follower_units, mirror_units)
    block = hot_block(kit, follower_units, mirror_units)
    log = timed("hot", folder, thd_deck(kit, block, agnd), clock)
    where = folder / "run.log"
    supply = values(log, ["supply_ua"], where)["supply_ua"]
    settled(supply, 2 + unit_count(table, 2) + unit_count(table, 1), where)
    thd = read_thd(log, where)
    case, _ = worst_case(thd, STRETCH_UA)
    traces = read_traces(folder / f"devices{case}.txt")
    return {"supply_ua": supply, "thd": thd,
            "limit": limiting(swings(traces, monitors(kit, block), 1.5 / FO_HZ))}


def power_point(work, kit, clock, cell):
    folder = work / f"power_{cell.name}"
    log = timed("power", folder, power_deck(kit, cell), clock)
    where = folder / "run.log"
    supply = values(log, ["supply_ua"], where)["supply_ua"]
    split = branch_split(read_currents(log, cell, where))
    total = sum(split.values())
    return {"split": split, "total": total, "supply": supply, "error": agrees(total, supply, where)}


def mismatch_point(work, kit, clock, seed):
    folder = work / ("nominal" if seed is None else f"sample_{seed}")
    cell = Vcii(kit)
    log = timed("mismatch", folder, mismatch_deck(kit, cell, seed), clock)
    names = ["beta", "supply_ua"] + [f"{name}_{quantity}" for name in PROBED for quantity in QUANTITIES]
    return values(log, names, folder / "run.log")


# REPORT
def limit_text(limit):
    parts = []
    for key, verb, value in (("cut", "cut off", lambda share: f"{100 * share:.0f}%"),
                             ("left", "out of saturation", lambda margin: f"{1000 * margin:+.0f} mV")):
        if limit[key]:
            label, worst = limit[key][0]
            more = f" and {len(limit[key]) - 1} more" if len(limit[key]) > 1 else ""
            parts.append(f"{verb}: {label} {value(worst)}{more}")
    return "; ".join(parts) or "none"


def hot_rows(hot, points, sweep):
    rows = []
    for point in points:
        follower_units, mirror_units, agnd = point
        result = hot[point]
        case20, thd20 = worst_case(result["thd"], 20)
        case40, thd40 = worst_case(result["thd"], STRETCH_UA)
        lead = {"follower": [follower_units, f"{(follower_units + mirror_units) * IREF_UA:.0f}"],
                "mirror": [mirror_units, f"{(follower_units + mirror_units) * IREF_UA:.0f}"],
                "agnd": [f"{agnd:.3f}"]}[sweep]
        rows.append(lead + [f"{result['supply_ua']:.0f}", f"{thd20:.3f} ({CASES[case20]})",
                            "met" if thd20 <= THD_LIMIT else "missed", f"{thd40:.3f} ({CASES[case40]})",
                            "met" if thd40 <= THD_LIMIT else "missed", limit_text(result["limit"])])
    return rows


def device_list(entries, value):
    return ", ".join(f"{label} {value(number)}" for label, number in entries) or "none"


def hot_section(hot, default):
    follower, mirror, agnd = default["follower_units"], default["mirror_units"], default["agnd_v"]
    tail = ["supply uA", "THD 20 uA %", "20 uA", f"THD {STRETCH_UA} uA %", f"{STRETCH_UA} uA",
            f"devices at {STRETCH_UA} uA, worst first"]
    lines = ["HOT CROSSING", "",
             f"{HOT_CELL} (strips drawn for 125 C, low R) at ss, 125 C, low R and C, VDD {VDD} V, with a sine "
             f"current of {FO_HZ / 1e3:g} kHz into IIN. THD is the worst of four cases: current mode (CM) and "
             "transimpedance (TI), each with 0 and 2 pF on IIN, taken as in benches/allpass.sp over the last of "
             f"two and a half periods from the operating point. The limit is {THD_LIMIT:g} % at 20 uA (thd_20ua) "
             f"and at {STRETCH_UA} uA (the stretch row thd_40ua). The supply current is that of the whole block "
             "at the operating point, and the Y source is the count of mirror and follower units.", "",
             f"The last column comes from the {STRETCH_UA} uA case of highest THD, over its last period. A "
             f"transistor whose current falls below {100 * CUTOFF:g}% of its quiescent current is counted as cut "
             "off, and one saturated at the operating point whose vds - vdsat goes negative as out of saturation. "
             "One unit stands for each group of equal units.", ""]

    lines += [f"Follower units, at mirror_units = {mirror} and AGND {agnd:.2f} V", ""]
    points = [(units, mirror, agnd) for units in FOLLOWER_UNITS]
    lines += table(["follower_units", "Y source uA"] + tail, hot_rows(hot, points, "follower"))
    lines += ["", f"Mirror units, at follower_units = {follower} and AGND {agnd:.2f} V", ""]
    points = [(follower, units, agnd) for units in MIRROR_UNITS]
    lines += table(["mirror_units", "Y source uA"] + tail, hot_rows(hot, points, "mirror"))
    lines += ["", f"AGND, at follower_units = {follower} and mirror_units = {mirror}", ""]
    points = [(follower, mirror, level) for level in AGND_LEVELS]
    lines += table(["AGND V"] + tail, hot_rows(hot, points, "agnd"))

    limit = hot[follower, mirror, agnd]["limit"]
    lines += ["", f"At the sized point (follower_units = {follower}, mirror_units = {mirror}, AGND {agnd:.2f} V) "
                  f"and {STRETCH_UA} uA:", "",
              f"- cut off (lowest current over quiescent): {device_list(limit['cut'], lambda x: f'{100 * x:.0f}%')}",
              f"- out of saturation (least vds - vdsat): {device_list(limit['left'], lambda x: f'{1000 * x:+.0f} mV')}",
              f"- in triode at the operating point already (vds - vdsat): "
              f"{device_list(limit['triode'], lambda x: f'{1000 * x:+.0f} mV')}"]
    return lines


def power_section(power, cells):
    names = list(cells)
    lines = ["POWER SPLIT", "",
             f"One cell at tt, 27 C, VDD {VDD} V, AGND {cells[names[0]].agnd_v:.2f} V, IREF {IREF_UA:g} uA, with "
             "the X outputs held at AGND and 2.5 kOhm from Z to AGND. Each branch is the sum of the drain currents "
             "of its devices on VDD at the operating point, in uA. The sum of the branches must agree with the "
             f"supply current of the same run within {100 * SUPPLY_TOLERANCE:g}%.", ""]
    rows = []
    for branch in BRANCHES:
        rows.append([branch] + [f"{power[name]['split'][branch]:.2f}" if branch in power[name]["split"] else "-"
                                for name in names])
    rows.append(["sum of branches"] + [f"{power[name]['total']:.2f}" for name in names])
    rows.append(["supply current"] + [f"{power[name]['supply']:.2f}" for name in names])
    rows.append(["difference %"] + [f"{100 * power[name]['error']:+.3f}" for name in names])
    rows.append(["power uW"] + [f"{power[name]['supply'] * VDD:.0f}" for name in names])
    lines += table(["branch"] + [f"{name} uA" for name in names], rows)
    return lines


def mismatch_section(hand, nominal, samples):
    beta = [sample["beta"] for sample in samples]
    ratio = [sample["mnx1_id"] / sample["mny_id"] for sample in samples]
    sampled = {"DC copy ratio": relative_sigma(ratio), "beta at 10 kHz": relative_sigma(beta)}
    size = sizing("sky130")
    mirror, cascode = (" x ".join(f"{value:g}" for value in size[key]) for key in ("mirror", "mirror_cascode"))
    lines = ["MISMATCH", "",
             "The spread of beta, the Y to X1 current gain, comes from the shunt device mny against the X1 copy "
             f"mnx1 (both {NFET}, {mirror} um) and from their cascodes mcy and mcx1 ({cascode} um). "
             f"The kit's continuous models give this device one mismatch term, on Vt: in the subcircuit {NFET} of "
             "$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice, swx_vth holds "
             f"sw_mm_vth0_{NFET}*AGAUSS(0,1.0,1)/sqrt(l*w*mult) under MC_MM_SWITCH, and delvto scales it by a "
             "factor of W and L. The slope is read from models_global.spice of the same folder. No other line of "
             "the subcircuit switches on MC_MM_SWITCH (its deltox line is commented out), so sigma_dbeta is 0.", ""]
    rows = [["sw_mm_vth0 (V um, one device)", f"{hand['slope']:.4g}"],
            ["delvto factor, mirror / cascode", f"{hand['scale']:.4f} / {hand['cascode_scale']:.4f}"],
            ["sigma dVt of the mirror pair (mV)", f"{1000 * hand['pair_v']:.3f}"],
            ["sigma dVt of the cascode pair (mV)", f"{1000 * hand['cascode_v']:.3f}"],
            ["ID of mny / mnx1 (uA)", f"{1e6 * nominal['mny_id']:.2f} / {1e6 * nominal['mnx1_id']:.2f}"],
            ["gm/ID of the mirror (1/V)", f"{hand['gm_id']:.2f}"],
            ["gds/ID of the mirror (1/V)", f"{hand['gds_id']:.4f}"],
            ["vgs - vth of the mirror (mV)", f"{1000 * (nominal['mny_vgs'] - nominal['mny_vth']):.0f}"]]
    lines += table(["hand calculation input", "value"], rows)
    lines += ["", f"The Monte Carlo runs benches/vcii.sp at tt with MC_MM_SWITCH=1 and .option seed=N for N = 1 to "
                  f"{SAMPLES}, as the signoff header does. The DC copy ratio is ID(mnx1)/ID(mny) at the operating "
                  "point, and beta is the bench's own figure (the real part of the X1 current at 10 kHz). Sigma "
                  "is relative to the mean, in percent.", ""]
    rows = []
    for name in MISMATCH_ROWS:
        rows.append([name, f"{100 * hand[name]:.3f}", f"{100 * sampled[name]:.3f}",
                     f"{hand[name] / sampled[name]:.2f}"])
    lines += table(["quantity", "hand %", "Monte Carlo %", "hand / MC"], rows)
    lines += ["", "The hand calculation is sqrt((k gm/ID sigma_dVt)^2 + sigma_dbeta^2 + (gds/ID sigma_dVt,cas)^2), "
                  "with k = 1 for the DC current and k = 1/2 for beta, because a Vt shift moves gm by half as "
                  "much as ID when gm goes with sqrt(ID). Set against the spread of beta, the DC value would read "
                  f"{hand['DC copy ratio'] / sampled['beta at 10 kHz']:.2f}. A sample sigma of {SAMPLES} runs is "
                  f"itself uncertain by about {100 / math.sqrt(2 * (SAMPLES - 1)):.0f}%.",
              "", f"Beta over the samples: mean {statistics.fmean(beta):.5f}, lowest {min(beta):.5f}, highest "
                  f"{max(beta):.5f}. Nominal beta {nominal['beta']:.5f}."]
    return lines


def hand_calculation(nominal):
    folder = models() / "continuous"
    global_text = (folder / "models_global.spice").read_text()
    fet_text = (folder / "models_fet.spice").read_text()
    mirror_w, mirror_l = sizing("sky130")["mirror"]
    cascode_w, cascode_l = sizing("sky130")["mirror_cascode"]
    slope = vt_slope(global_text, NFET)
    scale = vt_scale(fet_text, NFET, mirror_w, mirror_l)
    cascode_scale = vt_scale(fet_text, NFET, cascode_w, cascode_l)
    pair_v = pair_sigma_v(slope, scale, mirror_w, mirror_l)
    cascode_v = pair_sigma_v(slope, cascode_scale, cascode_w, cascode_l)
    gm_id = statistics.fmean([nominal[f"{name}_gm"] / nominal[f"{name}_id"] for name in ("mny", "mnx1")])
    gds_id = statistics.fmean([nominal[f"{name}_gds"] / nominal[f"{name}_id"] for name in ("mny", "mnx1")])
    return {"slope": slope, "scale": scale, "cascode_scale": cascode_scale, "pair_v": pair_v,
            "cascode_v": cascode_v, "gm_id": gm_id, "gds_id": gds_id,
            "DC copy ratio": copy_sigma(gm_id, pair_v, 0.0, 1.0, gds_id, cascode_v),
            "beta at 10 kHz": copy_sigma(gm_id, pair_v, 0.0, 0.5, gds_id, cascode_v)}


def clock_lines(clock, wall_s):
    rows = []
    for kind, label in (("hot", f"THD at the hot crossing ({len(AMPLITUDES_UA) * len(CASES)} transients each)"),
                        ("power", "power split (operating point)"),
                        ("mismatch", "benches/vcii.sp, nominal and Monte Carlo")):
        times = [seconds for name, seconds in clock if name == kind]
        rows.append([label, len(times), f"{sum(times):.0f}", f"{max(times):.0f}"])
    lines = ["RUNS", ""] + table(["runs", "count", "seconds summed", "longest"], rows)
    return lines + ["", f"Wall time {wall_s:.0f} s on {WORKERS} workers, one ngspice thread a run."]


# STUDY
def main():
    start = time.monotonic()
    kit = kits.load("sky130")
    default = sizing("sky130")
    sized = (default["follower_units"], default["mirror_units"], default["agnd_v"])
    points = {(units, sized[1], sized[2]) for units in FOLLOWER_UNITS}
    points |= {(sized[0], units, sized[2]) for units in MIRROR_UNITS}
    points |= {(sized[0], sized[1], level) for level in AGND_LEVELS}
    cells = conveyors(kit)
    work = Path(tempfile.mkdtemp(prefix="vcii_study_"))
    clock = []

    # The run folders are kept when a run fails, so its deck and log can be read.
    with ThreadPoolExecutor(WORKERS) as pool:
        try:
            mismatch_futures = {seed: pool.submit(mismatch_point, work, kit, clock, seed)
                                for seed in [None] + list(range(1, SAMPLES + 1))}
            hot_futures = {point: pool.submit(hot_point, work, kit, clock, *point) for point in sorted(points)}
            power_futures = {name: pool.submit(power_point, work, kit, clock, cell) for name, cell in cells.items()}
            hot = {point: future.result() for point, future in hot_futures.items()}
            power = {name: future.result() for name, future in power_futures.items()}
            mismatch = {seed: future.result() for seed, future in mismatch_futures.items()}
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise
    shutil.rmtree(work)

    nominal = mismatch.pop(None)
    lines = ["Generated by python3 studies/vcii.py. Do not edit by hand; run the script again.", ""]
    lines += hot_section(hot, default) + [""] + power_section(power, cells) + [""]
    lines += mismatch_section(hand_calculation(nominal), nominal, [mismatch[seed] for seed in sorted(mismatch)])
    lines += [""] + clock_lines(clock, time.monotonic() - start)
    RESULTS.write_text("\n".join(lines) + "\n")
    print(f"wrote {RESULTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
