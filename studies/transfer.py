import argparse
import math
import os
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy
import sympy

ROOT = Path(__file__).resolve().parents[1]

# Import navap from this tree ahead of any installed copy, so the study describes the checked-out model.
sys.path.insert(0, str(ROOT))

from navap import kits  # noqa: E402
from navap.analysis import transfer  # noqa: E402
from navap.blocks.vcii import Vcii  # noqa: E402
from studies.runs import StudyError, simulate, table  # noqa: E402

NETLIST = ROOT / "build" / "sky130" / "allpass.spice"
RESULTS = ROOT / "studies" / "transfer_results.txt"
PLOT = ROOT / "doc" / "transfer_model.png"
WORKERS = 2

# CONDITIONS
VDD = 1.8
AGND = Vcii(kits.load("sky130")).agnd_v
IREF = 10e-6
START_HZ = 10e3
STOP_HZ = 10e6
PER_DECADE = 40
LIMIT_DB = 0.1
LIMIT_DEG = 1.0
REPORT_HZ = (10e3, 100e3, 1e6, 10e6)

# MODEL TERMS
PASSIVES = ("R1", "R2", "C", "Cc")
FIRST = ("beta1", "eta1", "alpha1", "r_x1", "r_z1")
SECOND = ("beta2", "r_y2")


# NETLIST
def library():
    """The kit's combined ngspice library."""
    if "PDK_ROOT" not in os.environ:
        raise StudyError("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise StudyError(f"no SKY130 model library at {path}")
    return path


def subckt_body(text, name):
    lines = text.splitlines()
    for start, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            break
    else:
        raise StudyError(f"the netlist has no subcircuit {name}")
    body = []
    for line in lines[start + 1:]:
        if line.split()[:1] and line.split()[0].lower() == ".ends":
            return body
        if line.strip() and not line.lstrip().startswith("*"):
            body.append(line.strip())
    raise StudyError(f"subcircuit {name} has no .ends")


def splitter(text):
    """The all-pass devices that instantiate no cell of the netlist: the bias splitter."""
    cells = {line.split()[1].lower() for line in text.splitlines()
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"}
    lines = []
    for line in subckt_body(text, "allpass"):
        words = [word.lower() for word in line.split() if "=" not in word]
        if not (words[0].startswith("x") and words[-1] in cells):
            lines.append(line)
    nodes = {word.lower() for line in lines for word in line.split()}
    if not {"iref1", "iref2"} <= nodes:
        raise StudyError("the all-pass bias splitter no longer feeds iref1 and iref2")
    return lines


# DECKS
def deck(title, body, runs, vectors, netlist, kit_library):
    """A batch AC deck that writes one table of vectors for every run, each run setting its own excitations."""
    lines = [f"* transfer: {title}"]
    if kit_library is not None:
        lines.append(f".lib {kit_library} tt")
    lines += [f".include {netlist}", ".options noopiter", ""]
    names = sorted({name for settings in runs.values() for name in settings})
    lines.append(".param " + " ".join(f"{name}=0" for name in names))
    lines += [f"vdd vdd 0 {VDD}", "vss vss 0 0", f"vagnd agnd 0 {AGND}", f"iref iref 0 {IREF:g}", ""]
    lines += body
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    for run, settings in runs.items():
        lines += [f"alterparam {name} = {settings.get(name, 0)}" for name in names]
        lines += ["reset", f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}", f"wrdata {run}.txt {' '.join(vectors)}"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


SEAT_RUNS = {"y": {"ay": 1}, "x1": {"ax1": 1}, "z": {"az": 1}, "y2": {"ay2": 1}}
SEAT_VECTORS = ("v(y)", "v(x1)", "v(z)", "v(y2)", "i(vsx1)", "i(vsx2)", "i(vsz)", "i(vsy2)", "i(vsx)")


def seat_deck(text, netlist, kit_library):
    # Both cells sit as in the all-pass, so each takes its bias from the other. Z1 stands about 10 mV above
    # Y2 and the few uA it drives into Y2 lower r_y2 by several percent, which a lone VCII2 would miss.
    # IOUT is split into one 0 V source per X output.
    body = ["* VCII1 AND VCII2 AS PLACED",
            "xvcii1 y x1pin x2 zpin agnd iref1 vdd vss vcii",
            "xvcii2 y2pin x vout agnd iref2 vdd vss vcii_1x",
            "xr12 x1 agnd z y2 vss rarray",
            "xc x1 agnd y2 z vss carray",
            "",
            "* PIN CURRENTS",
            "vsx1 x1pin x1 0",
            "vsx2 x2 agnd 0",
            "vsz zpin z 0",
            "vsy2 y2 y2pin 0",
            "vsx x agnd 0",
            "",
            "* TEST CURRENTS",
            "iy 0 y dc 0 ac {ay}",
            "ix1 0 x1 dc 0 ac {ax1}",
            "iz 0 z dc 0 ac {az}",
            "iy2 0 y2 dc 0 ac {ay2}",
            "",
            "* BIAS"] + splitter(text)
    return deck("VCII1 and VCII2 as placed in the all-pass", body, SEAT_RUNS, SEAT_VECTORS, netlist, kit_library)


ALLPASS_RUNS = {"allpass": {"ain": 1}}
ALLPASS_VECTORS = ("i(vsense)", "i(vr1)", "i(vr2)", "i(vc)", "i(vcc)")


def allpass_deck(netlist, kit_library):
    # R3N is strapped to AGND through 1 TOhm as on the bench, so IOUT sees only the 0 V source.
    body = ["* DUT IN CURRENT MODE",
            "xdut vdd vss agnd iref iin iout r3n vout allpass",
            "iin 0 iin dc 0 ac {ain}",
            "vsense iout agnd 0",
            "rstrap r3n agnd 1t",
            "",
            "* R1, R2, C AND CC",
            "xrref rr1 agnd rr2 agnd vss rarray",
            "vr1 rr1 agnd dc 0 ac 1",
            "vr2 rr2 agnd dc 0 ac 1",
            "xcref rc agnd rcc agnd vss carray",
            "vc rc agnd dc 0 ac 1",
            "vcc rcc agnd dc 0 ac 1"]
    return deck("all-pass in current mode", body, ALLPASS_RUNS, ALLPASS_VECTORS, netlist, kit_library)


# RUNS


def read_table(path, vectors):
    """Frequency and complex vectors from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no ngspice table at {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise StudyError(f"{path} is empty")
    expected = ["frequency"] + [vector for vector in vectors for _ in ("real", "imaginary")]
    if [head.lower() for head in lines[0]] != expected:
        raise StudyError(f"{path} starts with '{' '.join(lines[0])}', not the frequency and {', '.join(vectors)}")
    rows = lines[1:]
    if len(rows) < 2:
        raise StudyError(f"{path} holds {len(rows)} frequency points")
    for number, row in enumerate(rows, 2):
        if len(row) != len(expected):
            raise StudyError(f"line {number} of {path} has {len(row)} columns, not {len(expected)}")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError as error:
        raise StudyError(f"{path} holds a value that is not a number ({error})") from None
    if not numpy.isfinite(data).all():
        raise StudyError(f"{path} holds a value that is not finite")
    if not (numpy.diff(data[:, 0]) > 0).all():
        raise StudyError(f"the frequencies in {path} do not rise")
    table = {"hz": data[:, 0]}
    for index, vector in enumerate(vectors):
        table[vector] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return table


def grid():
    decades = math.log10(STOP_HZ / START_HZ)
    return numpy.geomspace(START_HZ, STOP_HZ, round(decades * PER_DECADE) + 1)


def same_grid(tables):
    expected = grid()
    for name, table in tables.items():
        if table["hz"].shape != expected.shape or not numpy.allclose(table["hz"], expected, rtol=1e-9, atol=0):
            raise StudyError(f"table {name} is not on the {PER_DECADE} a decade grid from {START_HZ:g} to "
                             f"{STOP_HZ:g} Hz")
    return expected


def run_decks(work, decks):
    """Each deck in its own folder, at most WORKERS at a time; returns its tables by run name."""
    def one(name):
        text, runs, vectors = decks[name]
        folder = work / name
        simulate(folder, text)
        return {run: read_table(folder / f"{run}.txt", vectors) for run in runs}

    with ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(one, name) for name in decks}
        return {name: future.result() for name, future in futures.items()}


# EXTRACTION
def vcii1_parameters(runs):
    """VCII1 terms per frequency from unit currents into Y, X1 and Z, one run each.

    Pin currents are read into X1 and X2 and out of Z. A current into X1 gives the X1 output impedance,
    the current into Y then gives beta1 and eta1, and the runs into Y and Z together separate alpha1 from r_z1."""
    y, x1, z = runs["y"], runs["x1"], runs["z"]
    r_x1 = x1["v(x1)"] / -x1["i(vsx1)"]
    beta1 = -y["i(vsx1)"] - y["v(x1)"] / r_x1
    eta1 = -y["i(vsx2)"]

    # v_z = alpha1 v_x1 - r_z1 i_z, written for the Y and Z runs
    det = z["v(x1)"] * y["i(vsz)"] - y["v(x1)"] * z["i(vsz)"]
    scale = numpy.abs(y["v(x1)"] * z["i(vsz)"])
    if not (numpy.abs(det) > 1e-6 * scale).all():
        raise StudyError("the runs into Y and Z do not separate alpha1 from r_z1")
    alpha1 = (z["v(z)"] * y["i(vsz)"] - y["v(z)"] * z["i(vsz)"]) / det
    r_z1 = (y["v(x1)"] * z["v(z)"] - z["v(x1)"] * y["v(z)"]) / det
    return {"beta1": beta1, "eta1": eta1, "alpha1": alpha1, "r_x1": r_x1, "r_z1": r_z1, "r_y1": y["v(y)"]}


def vcii2_parameters(runs):
    """VCII2 terms from a unit current into Y2. With its X held at AGND the Y port is a one-port."""
    run = runs["y2"]
    into_y = run["i(vsy2)"]
    if not (numpy.abs(into_y) > 0).all():
        raise StudyError("no current reached the Y of VCII2")
    return {"beta2": -run["i(vsx)"] / into_y, "r_y2": run["v(y2)"] / into_y}


def passives(runs):
    """R1 and R2 from the real part of the reference arrays' impedance, C and Cc from their susceptance,
    at the lowest frequency."""
    run = runs["allpass"]
    omega = 2 * math.pi * run["hz"][0]
    values = {"R1": (1 / -run["i(vr1)"][0]).real, "R2": (1 / -run["i(vr2)"][0]).real,
              "C": (-run["i(vc)"][0]).imag / omega, "Cc": (-run["i(vcc)"][0]).imag / omega}
    for name, value in values.items():
        if not value > 0:
            raise StudyError(f"{name} reads {value:g} from the reference arrays")
    return values


def r1_body_f(runs):
    """Capacitance the R1 strips add at X1, from the reference array at the lowest frequency."""
    run = runs["allpass"]
    return (-run["i(vr1)"][0]).imag / (2 * math.pi * run["hz"][0])


def x1_shunt(runs, values):
    """Everything at the X1 node besides R1 and C, from the test current into X1: the cell's own output
    impedance and the body capacitance of the R1 strips."""
    run = runs["x1"]
    omega = 2 * math.pi * run["hz"]
    return 1 / (1 / run["v(x1)"] - 1 / values["R1"] - 1j * omega * values["C"])


def pole_hz(hz, gain):
    """Single pole that gives the same phase as a gain of positive DC value."""
    return numpy.asarray(hz) / numpy.tan(-numpy.angle(gain))


def fitted(hz, values, at_hz):
    """The terms reduced to one pole per gain, a resistor and inductor per series term and a resistor and
    capacitor for r_x1: DC values at the lowest frequency, the rest from the phase at at_hz."""
    hz = numpy.asarray(hz, dtype=float)
    at = int(numpy.argmin(numpy.abs(numpy.log(hz / at_hz))))
    omega = 2 * math.pi * hz
    terms = {}
    for name in ("beta1", "eta1", "alpha1", "beta2"):
        gain = values[name]
        terms[name] = gain[0].real / (1 + 1j * hz / pole_hz(hz[at], gain[at]))
    for name in ("r_z1", "r_y2"):
        henry = values[name][at].imag / omega[at]
        terms[name] = values[name][0].real + 1j * omega * henry
    admittance = 1 / values["r_x1"]
    terms["r_x1"] = 1 / (admittance[0].real + 1j * omega * admittance[at].imag / omega[at])
    return terms


# MODEL
def model_response(hz, values):
    """The sympy current-mode H(s) with every VCII term given per frequency."""
    names = PASSIVES + FIRST + SECOND
    missing = [name for name in names if name not in values]
    if missing:
        raise StudyError(f"the model needs {', '.join(missing)}")
    expression = transfer.current_mode({"Cc": transfer.Cc})
    symbols = [transfer.SYMBOLS[name] for name in names]
    left = expression.free_symbols - set(symbols) - {transfer.s}
    if left:
        raise StudyError(f"the current-mode H(s) also needs {', '.join(sorted(map(str, left)))}")
    function = sympy.lambdify([transfer.s, *symbols], expression, "numpy")
    hz = numpy.asarray(hz, dtype=float)
    return numpy.broadcast_to(function(2j * math.pi * hz, *(values[name] for name in names)), hz.shape)


def ideal_response(hz, values):
    function = sympy.lambdify([transfer.s, transfer.R1, transfer.C], transfer.ideal(), "numpy")
    return function(2j * math.pi * numpy.asarray(hz, dtype=float), values["R1"], values["C"])


# COMPARISON
@dataclass(frozen=True)
class Difference:
    db: float
    db_hz: float
    deg: float
    deg_hz: float

    def within(self):
        return abs(self.db) <= LIMIT_DB and abs(self.deg) <= LIMIT_DEG


def compare(hz, response, reference):
    """Largest magnitude and phase difference of response from reference, each with its frequency."""
    hz, response, reference = (numpy.asarray(array) for array in (hz, response, reference))
    if not hz.ndim == 1 or not hz.size or response.shape != hz.shape or reference.shape != hz.shape:
        raise StudyError(f"compare needs equal, non-empty rows, not {hz.shape}, {response.shape} and "
                         f"{reference.shape}")
    if not (numpy.isfinite(response).all() and numpy.isfinite(reference).all()):
        raise StudyError("compare was given a value that is not finite")
    if not (numpy.abs(response) > 0).all() or not (numpy.abs(reference) > 0).all():
        raise StudyError("compare was given a zero response")
    ratio = response / reference
    db = 20 * numpy.log10(numpy.abs(ratio))
    deg = numpy.degrees(numpy.angle(ratio))
    worst_db, worst_deg = int(numpy.argmax(numpy.abs(db))), int(numpy.argmax(numpy.abs(deg)))
    return Difference(float(db[worst_db]), float(hz[worst_db]), float(deg[worst_deg]), float(hz[worst_deg]))


# REPORT


def frequency(hz):
    return f"{hz / 1e6:.3g} MHz" if hz >= 1e6 else f"{hz / 1e3:.3g} kHz"


def polar(value, digits):
    return f"{abs(value):.{digits}g} / {math.degrees(numpy.angle(value)):+.2f}"


def terms_section(hz, terms):
    points = [int(numpy.argmin(numpy.abs(numpy.log(hz / at)))) for at in REPORT_HZ]
    rows = []
    for name, unit, note in (("beta1", "", "Y to X1"), ("eta1", "", "Y to X2"), ("alpha1", "", "X1 to Z"),
                             ("r_z1", "Ohm", "Z output"), ("r_x1", "Ohm", "X1 node besides R1 and C"),
                             ("r_x1 cell", "Ohm", "X1 pin alone"), ("r_y1", "Ohm", "Y input, not in H(s)"),
                             ("beta2", "", "Y2 to X"), ("r_y2", "Ohm", "Y2 input")):
        digits = 6 if unit == "" else 4
        rows.append([name, note] + [polar(terms[name][point], digits) for point in points])
    heads = ["term", "meaning"] + [frequency(hz[point]) for point in points]
    return table(heads, rows)


def comparison_section(rows):
    body = [[name, f"{difference.db:+.4f}", f"{difference.db_hz / 1e3:.1f}", f"{difference.deg:+.3f}",
             f"{difference.deg_hz / 1e3:.1f}", "met" if difference.within() else "missed"]
            for name, difference in rows]
    return table(["response", "worst dB", "at kHz", "worst deg", "at kHz", "target"], body)


def report(hz, values, body_f, terms, rows, started):
    best = rows[0][1]
    fo_hz = 1 / (2 * math.pi * values["R1"] * values["C"])
    lines = [f"Generated by python3 studies/transfer.py at {started:%Y-%m-%d %H:%M} UTC.",
             "Do not edit by hand; run the script again.", "",
             f"The current-mode all-pass of {NETLIST.relative_to(ROOT)} at tt and 27 C, VDD {VDD} V, AGND {AGND} V, "
             f"IREF {IREF * 1e6:g} uA, with IOUT held at AGND. ngspice AC at {PER_DECADE} points a decade from "
             f"{START_HZ / 1e3:g} kHz to {STOP_HZ / 1e6:g} MHz ({hz.size} points). The target is {LIMIT_DB} dB "
             f"and {LIMIT_DEG:g} degree between the model and ngspice.", "",
             "RESULT", "",
             f"The model is within {abs(best.db):.4f} dB (worst at {best.db_hz / 1e3:.1f} kHz) and "
             f"{abs(best.deg):.3f} degrees (worst at {best.deg_hz / 1e3:.1f} kHz) of ngspice, so the target is "
             f"{'met' if best.within() else 'missed'}.", "",
             "PASSIVES", "",
             "Read at 10 kHz from copies of rarray and carray in the all-pass deck. R is the real part of the "
             "impedance and C the susceptance over omega.", ""]
    lines += table(["name", "value"], [["R1", f"{values['R1']:.1f} Ohm"], ["R2", f"{values['R2']:.1f} Ohm"],
                                       ["C", f"{values['C'] * 1e12:.4f} pF"], ["Cc", f"{values['Cc'] * 1e12:.4f} pF"],
                                       ["R1 strips to VSS", f"{body_f * 1e15:.1f} fF"],
                                       ["fo = 1/(2 pi R1 C)", f"{fo_hz / 1e3:.1f} kHz"]])
    lines += ["", "VCII TERMS", "",
              "Both cells sit as in the all-pass, with the bias splitter, R1 parallel C on X1, R2 parallel Cc from "
              "Z1 to Y2 and the X outputs held at AGND. A unit test current goes into Y, X1, Z1 and Y2 in turn, and "
              "0 V sources read the pin currents. Values are magnitude / phase in degrees.", ""]
    lines += terms_section(hz, terms)
    lines += ["", "COMPARISON WITH NGSPICE", "",
              "Each response is divided by the ngspice one. The model takes every VCII term per frequency, with r_x1 "
              "the shunt at the X1 node besides R1 and C. Three variants show what each part is worth: r_x1 of the "
              "cell alone (without the capacitance of the R1 strips), the terms reduced to one pole or one inductor "
              "each and fitted at 1 MHz, and the model with Cc left out.", ""]
    lines += comparison_section(rows)
    return lines


def plot(path, hz, spice, model, ideal):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (magnitude, phase, error) = pyplot.subplots(3, 1, sharex=True, figsize=(6.4, 6.4),
                                                      gridspec_kw={"height_ratios": [2, 2, 1.4]})
    for response, label, style in ((ideal, "ideal (1 - sR1C)/(1 + sR1C)", ":"), (spice, "ngspice", "-"),
                                   (model, "sympy model", "--")):
        magnitude.semilogx(hz, 20 * numpy.log10(numpy.abs(response)), style, label=label)
        phase.semilogx(hz, numpy.degrees(numpy.unwrap(numpy.angle(response))), style, label=label)
    ratio = model / spice
    error.semilogx(hz, 20 * numpy.log10(numpy.abs(ratio)), color="tab:red", label="dB")
    degrees = error.twinx()
    degrees.semilogx(hz, numpy.degrees(numpy.angle(ratio)), color="tab:purple", label="degrees")

    magnitude.set_ylabel("|i_out / i_in| (dB)")
    phase.set_ylabel("phase (degrees)")
    error.set_ylabel("model - ngspice (dB)", color="tab:red")
    degrees.set_ylabel("model - ngspice (degrees)", color="tab:purple")
    error.set_xlabel("frequency (Hz)")
    magnitude.set_title("Current-mode all-pass at tt, model against ngspice", fontsize=10)
    magnitude.legend(fontsize=8)
    for axes in (magnitude, phase, error):
        axes.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


# STUDY
def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the sympy all-pass model with ngspice AC at tt.")
    parser.add_argument("--work", type=Path, help="folder for the decks and logs, kept after the run")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    started = datetime.now(timezone.utc)
    if not NETLIST.is_file():
        raise StudyError(f"{NETLIST.relative_to(ROOT)} is missing; make build writes it")
    text = NETLIST.read_text()
    kit_library = library()
    work = arguments.work or Path(tempfile.mkdtemp(prefix="transfer_study_"))
    if arguments.work and work.exists() and any(work.iterdir()):
        raise StudyError(f"{work} is not empty")

    # The run folders are kept when a run fails, so its deck and log can be read.
    decks = {"allpass": (allpass_deck(NETLIST, kit_library), ALLPASS_RUNS, ALLPASS_VECTORS),
             "seat": (seat_deck(text, NETLIST, kit_library), SEAT_RUNS, SEAT_VECTORS)}
    tables = run_decks(work, decks)
    if arguments.work is None:
        shutil.rmtree(work)
    hz = same_grid({f"{name}/{run}": table for name, runs in tables.items() for run, table in runs.items()})

    # TERMS
    values = passives(tables["allpass"])
    cell = {**vcii1_parameters(tables["seat"]), **vcii2_parameters(tables["seat"])}
    terms = {**cell, "r_x1 cell": cell["r_x1"], "r_x1": x1_shunt(tables["seat"], values)}
    model_terms = {**values, **{name: terms[name] for name in FIRST + SECOND}}

    # RESPONSES
    spice = tables["allpass"]["allpass"]["i(vsense)"]
    model = model_response(hz, model_terms)
    ideal = ideal_response(hz, values)
    rows = [("model", compare(hz, model, spice)),
            ("model, r_x1 of the cell alone", compare(hz, model_response(hz, {**model_terms, "r_x1": cell["r_x1"]}),
                                                      spice)),
            ("model, fitted at 1 MHz", compare(hz, model_response(hz, {**values, **fitted(hz, model_terms, 1e6)}),
                                               spice)),
            ("model without Cc", compare(hz, model_response(hz, {**model_terms, "Cc": 0.0}), spice)),
            ("ideal", compare(hz, ideal, spice))]

    # RESULTS
    lines = report(hz, values, r1_body_f(tables["allpass"]), terms, rows, started)
    lines += ["", f"Run time: {time.monotonic() - start:.0f} s for {len(decks)} ngspice decks "
                  f"({sum(len(runs) for _, runs, _ in decks.values())} AC runs) on {WORKERS} workers."]
    RESULTS.write_text("\n".join(lines) + "\n")
    plot(PLOT, hz, spice, model, ideal)
    print(f"wrote {RESULTS.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    print(lines[lines.index("RESULT") + 2])


if __name__ == "__main__":
    main()
