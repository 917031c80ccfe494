import math
import os
import re
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Import navap from this tree ahead of any installed copy, so the study describes the checked-out cell.
sys.path.insert(0, str(ROOT))

from navap import kits  # noqa: E402
from navap.blocks.vcii import Vcii, sizing  # noqa: E402
from studies.runs import StudyError, simulate, table  # noqa: E402

BENCH = ROOT / "benches" / "vcii.sp"
RESULTS = ROOT / "studies" / "vcii_results.txt"
WORKERS = 6

# CORNERS
CORNERS = {                       # process, temperature, resistor and capacitor corner, rescap file
    "tt": ("tt", 27, "nom", "res_typical__cap_typical"),
    "ss_cold": ("ss", -40, "high", "res_high__cap_high"),
    "ff_hot": ("ff", 125, "low", "res_low__cap_low"),
    "ss_hot": ("ss", 125, "high", "res_high__cap_high"),
}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")

# BIAS CURVE
MIRROR_UNITS = (4, 5, 6, 7)
Y_SINK_UNITS = 4
FIGURES = ("supply_ua", "beta_f3db_mhz", "eta_f3db_mhz", "alpha_f3db_mhz", "y_loop_pm_deg", "z_loop_pm_deg",
           "rin_y_ohm")
SPLITTER_UA = 20.0
LIMIT_UA = 833.0
GOAL_MW = 1.0
VDD = 1.8

# AGND SWEEP
AGND_LEVELS = tuple(round(0.45 + 0.025 * step, 3) for step in range(17))
AMPLITUDES_UA = (20, 40)
THD_LIMIT = 0.5
NOMINAL_AGND = 0.6
SUPPLY_UA = (300.0, 380.0)            # a settled VCII draws about 330 uA

THD_DECK = """\
* vcii: THD of X1 and Z for a sine current into Y
.param agnd = {agnd}
.param amplitude = {amplitude}u

xdut y x1 x2 z agnd iref vdd vss vcii
vdd vdd 0 {{vdd}}
vss vss 0 0
vagnd agnd 0 {{agnd}}
iref iref 0 10u
isin 0 y dc 0 sin(0 {{amplitude}} 100k)
cy y 0 2p
rx1 x1 agnd 5k
vx2 x2 agnd 0
rz z agnd 2.5k

.control
tran 10n 30u 0 10n
meas tran supply_ua avg i(vdd) from=20u to=30u
fourier 100k v(x1) v(z)
.endc

.end
"""

VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
FOURIER = re.compile(r"Fourier analysis for (\S+?):\s*\n\s*No\. Harmonics:[^\n]*?THD:\s*(\S+)\s*%")



# DECKS
def header(corner):
    process, temperature, rc, rescap = CORNERS[corner]
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1",
             f".include {models}/continuous/parameters_fet_{process}.spice",
             f".include {models}/continuous/parameters_res_{rc}.spice",
             f".include {models}/continuous/parameters_cap_{rc}.spice"]
    lines += [f".include {models}/continuous/{name}.spice" for name in MODEL_FILES]
    lines += [f".include {models}/corners/{process}.spice",
              f".include {models}/corners/{process}/specialized_cells.spice",
              f".include {models}/rescap/{rescap}.spice",
              f".include {models}/rescap/{rescap}__lin.spice",
              ".option seed=1", f".temp {temperature}", f".param vdd={VDD}"]
    return "\n".join(lines) + "\n"


def netlist(mirror_units=None):
    table = {key: list(value) if isinstance(value, tuple) else value for key, value in sizing("sky130").items()}
    if mirror_units is not None:
        table["mirror_units"] = mirror_units
        table["y_sink_units"] = Y_SINK_UNITS
    return Vcii(kits.load("sky130"), sizes=table).spice()


def assemble(deck, corner, cell):
    title, body = deck.split("\n", 1)
    return f"{title}\n{header(corner)}\n{cell}\n{body}"


# RUNS


def bias_point(work, corner, mirror_units):
    folder = work / f"bias_{corner}_m{mirror_units}"
    log = simulate(folder, assemble(BENCH.read_text(), corner, netlist(mirror_units)))
    found = {}
    for line in log.splitlines():
        if match := VALUE.match(line):
            found[match[1].lower()] = match[2]
    figures = {}
    for name in FIGURES:
        try:
            figures[name] = float(found[name])
        except (KeyError, ValueError):
            raise StudyError(f"{name} is missing or unreadable in {folder / 'run.log'}: {found.get(name)!r}") from None
        if not math.isfinite(figures[name]):
            raise StudyError(f"{name} is {figures[name]} in {folder / 'run.log'}")
    return figures


def thd_point(work, corner, amplitude, agnd):
    folder = work / f"thd_{corner}_{amplitude}u_{agnd:.3f}"
    deck = THD_DECK.format(agnd=f"{agnd:.3f}", amplitude=amplitude)
    log = simulate(folder, assemble(deck, corner, netlist()))
    # a transient whose start fell into a wrong operating point still prints a THD, so the bias is checked
    supply = [float(match[2]) for line in log.splitlines() if (match := VALUE.match(line)) and match[1] == "supply_ua"]
    if len(supply) != 1 or not SUPPLY_UA[0] <= -1e6 * supply[0] <= SUPPLY_UA[1]:
        raise StudyError(f"supply current {supply} A is outside {SUPPLY_UA} uA in {folder / 'run.log'}")
    found = {signal.lower(): value for signal, value in FOURIER.findall(log)}
    thd = {}
    for signal in ("v(x1)", "v(z)"):
        try:
            thd[signal] = float(found[signal])
        except (KeyError, ValueError):
            raise StudyError(f"no THD of {signal} in {folder / 'run.log'}") from None
        if not math.isfinite(thd[signal]) or thd[signal] < 0:
            raise StudyError(f"THD of {signal} is {thd[signal]} in {folder / 'run.log'}")
    return thd["v(x1)"], thd["v(z)"]


# REPORT


def block_ua(supply_ua):
    return 2 * supply_ua + SPLITTER_UA


def block_mw(supply_ua):
    return block_ua(supply_ua) * VDD / 1000


def windows(points):
    """Runs of consecutive passing AGND levels, as text."""
    runs, current = [], []
    for agnd, passing in points:
        if passing:
            current.append(agnd)
        elif current:
            runs.append(current)
            current = []
    if current:
        runs.append(current)
    if not runs:
        return "none"
    return ", ".join(f"{run[0]:.3f} to {run[-1]:.3f} V" for run in runs)


def bias_section(bias):
    lines = ["BIAS CURVE", "",
             f"benches/vcii.sp with y_sink_units = {Y_SINK_UNITS}. Bandwidths in MHz, phase margins in degrees.", ""]
    rows = []
    for corner in CORNERS:
        for units in MIRROR_UNITS:
            value = bias[corner, units]
            rows.append([corner, units, f"{value['supply_ua']:.1f}", f"{value['beta_f3db_mhz']:.1f}",
                         f"{value['eta_f3db_mhz']:.1f}", f"{value['alpha_f3db_mhz']:.1f}",
                         f"{value['y_loop_pm_deg']:.1f}", f"{value['z_loop_pm_deg']:.1f}",
                         f"{value['rin_y_ohm']:.1f}"])
    lines += table(["corner", "mirror_units", "supply uA", "beta f3db", "eta f3db", "alpha f3db", "Y loop PM",
                    "Z loop PM", "rin Y ohm"], rows)

    lines += ["", "BLOCK ESTIMATE", "",
              f"Two VCIIs and {SPLITTER_UA:.0f} uA for the IREF splitter, at {VDD} V. The limit is {LIMIT_UA:.0f} uA "
              f"({LIMIT_UA * VDD / 1000:.2f} mW) at every corner and the goal is {GOAL_MW:.1f} mW at tt.", ""]
    rows = []
    for units in MIRROR_UNITS:
        supply = {corner: bias[corner, units]["supply_ua"] for corner in CORNERS}
        worst = max(supply, key=supply.get)
        rows.append([units, f"{block_ua(supply['tt']):.0f}", f"{block_mw(supply['tt']):.3f}",
                     f"{block_ua(supply[worst]):.0f} ({worst})", f"{block_mw(supply[worst]):.3f}",
                     "met" if block_ua(supply[worst]) <= LIMIT_UA else "exceeded",
                     "met" if block_mw(supply["tt"]) <= GOAL_MW else "missed"])
    lines += table(["mirror_units", "tt uA", "tt mW", "highest uA", "highest mW", "limit", "goal at tt"], rows)
    return lines


def agnd_section(thd):
    default = sizing("sky130")
    lines = ["AGND LEVEL", "",
             "A sine current of 100 kHz into Y, 5 kOhm from X1 and 2.5 kOhm from Z to AGND, at the default sizing "
             f"(mirror_units = {default['mirror_units']}, y_sink_units = {default['y_sink_units']}). "
             "THD from the ngspice fourier command over the last of three periods, in percent. "
             f"The window is the set of AGND levels (step 25 mV) at which both THDs are below {THD_LIMIT} %.", ""]
    rows = []
    for corner in CORNERS:
        for amplitude in AMPLITUDES_UA:
            points = [(agnd, max(thd[corner, amplitude, agnd]) < THD_LIMIT) for agnd in AGND_LEVELS]
            best = min(AGND_LEVELS, key=lambda agnd: max(thd[corner, amplitude, agnd]))
            x1, z = thd[corner, amplitude, NOMINAL_AGND]
            rows.append([corner, amplitude, windows(points), f"{x1:.3f}", f"{z:.3f}",
                         f"{best:.3f} ({max(thd[corner, amplitude, best]):.3f})"])
    lines += table(["corner", "peak uA", "window", "X1 THD at 0.6 V", "Z THD at 0.6 V", "best AGND (higher THD)"], rows)

    for corner in CORNERS:
        lines += ["", f"THD by AGND level at {corner} (percent)", ""]
        rows = []
        for agnd in AGND_LEVELS:
            row = [f"{agnd:.3f}"]
            for amplitude in AMPLITUDES_UA:
                row += [f"{value:.3f}" for value in thd[corner, amplitude, agnd]]
            rows.append(row)
        heads = ["AGND V"] + [f"{signal} {amplitude} uA" for amplitude in AMPLITUDES_UA for signal in ("X1", "Z")]
        lines += table(heads, rows)
    return lines


# STUDY
def main():
    start = time.monotonic()
    work = Path(tempfile.mkdtemp(prefix="vcii_study_"))
    bias_jobs = [(corner, units) for corner in CORNERS for units in MIRROR_UNITS]
    thd_jobs = [(corner, amplitude, agnd) for corner in CORNERS for amplitude in AMPLITUDES_UA for agnd in AGND_LEVELS]

    # The run folders are kept when a run fails, so its deck and log can be read.
    with ThreadPoolExecutor(WORKERS) as pool:
        bias_futures = {job: pool.submit(bias_point, work, *job) for job in bias_jobs}
        thd_futures = {job: pool.submit(thd_point, work, *job) for job in thd_jobs}
        bias = {job: future.result() for job, future in bias_futures.items()}
        thd = {job: future.result() for job, future in thd_futures.items()}
    shutil.rmtree(work)

    lines = ["Generated by python3 studies/vcii.py. Do not edit by hand; run the script again.", ""]
    lines += bias_section(bias) + [""] + agnd_section(thd)
    lines += ["", f"Run time: {time.monotonic() - start:.0f} s for {len(bias_jobs) + len(thd_jobs)} ngspice runs "
                  f"on {WORKERS} workers."]
    RESULTS.write_text("\n".join(lines) + "\n")
    print(f"wrote {RESULTS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
