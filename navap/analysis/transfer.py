import math
from dataclasses import dataclass, fields

import numpy
import sympy

from navap.errors import NavapError

# CIRCUIT SYMBOLS
s = sympy.Symbol("s")
C, R1, R2, R3, RL = sympy.symbols("C R1 R2 R3 RL", positive=True)
Cc = sympy.Symbol("Cc", nonnegative=True)
alpha1, alpha2, beta1, beta2, eta1 = sympy.symbols("alpha1 alpha2 beta1 beta2 eta1")
r_x1, r_x2 = sympy.symbols("r_x1 r_x2", positive=True)
r_y2, r_z1, r_z2 = sympy.symbols("r_y2 r_z1 r_z2", nonnegative=True)

GAINS = ("alpha1", "alpha2", "beta1", "beta2", "eta1")
SERIES = ("r_y2", "r_z1", "r_z2")
SYMBOLS = {symbol.name: symbol
           for symbol in (C, Cc, R1, R2, R3, RL, alpha1, alpha2, beta1, beta2, eta1, r_x1, r_x2, r_y2, r_z1, r_z2)}
KEYS = set(SYMBOLS) | {f"{name}_pole_hz" for name in GAINS} | {f"{name}_henry" for name in SERIES}
UNITS = {"pole": "Hz", "henry": "H", "series": "Ohm", "parallel": "Ohm", "part": "Ohm", "across": "F", "gain": ""}


# INPUT CHECKS
def _kind(name):
    if name.endswith("_pole_hz"):
        return "pole"
    if name.endswith("_henry"):
        return "henry"
    if name == "Cc":
        return "across"
    if name.startswith("r_x"):
        return "parallel"
    if name.startswith("r_"):
        return "series"
    if name in ("C", "R1", "R2", "R3", "RL"):
        return "part"
    return "gain"


def _check(name, value):
    kind = _kind(name)
    if value is None and kind in ("pole", "henry"):
        return
    if isinstance(value, sympy.Basic) and not value.is_number:
        return
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NavapError(f"{name} must be a real number, not {value!r}") from None

    unit = "F" if name == "C" else UNITS[kind]
    if math.isnan(number) or (math.isinf(number) and not (kind == "parallel" and number > 0)):
        raise NavapError(f"{name} must be finite, not {number}")
    if kind in ("series", "henry", "across") and number < 0:
        raise NavapError(f"{name} of {number:g} {unit} is negative")
    if kind in ("pole", "parallel", "part") and number <= 0:
        raise NavapError(f"{name} must be above 0 {unit}, not {number:g}")


def _validate(values):
    unknown = sorted(set(values) - KEYS)
    if unknown:
        raise NavapError(f"unknown circuit values: {', '.join(unknown)}")
    for name, value in values.items():
        _check(name, value)


@dataclass(frozen=True)
class Parameters:
    """One VCII+ as its characterisation bench reports it. The defaults describe an ideal conveyor."""
    alpha: float = 1.0
    beta: float = 1.0
    eta: float = 1.0
    alpha_pole_hz: float | None = None
    beta_pole_hz: float | None = None
    eta_pole_hz: float | None = None
    r_y: float = 0.0
    r_z: float = 0.0
    r_y_henry: float = 0.0
    r_z_henry: float = 0.0
    r_x1: float = math.inf

    def __post_init__(self):
        for field in fields(self):
            _check(field.name, getattr(self, field.name))

    def values(self, position):
        """Circuit values of this conveyor placed as VCII1 or VCII2."""
        if position == 1:
            names = {"alpha": "alpha1", "beta": "beta1", "eta": "eta1", "r_z": "r_z1", "r_x1": "r_x1"}
        elif position == 2:
            names = {"alpha": "alpha2", "beta": "beta2", "r_y": "r_y2", "r_z": "r_z2", "r_x1": "r_x2"}
        else:
            raise NavapError(f"conveyor position must be 1 or 2, not {position!r}")

        values = {}
        for field, name in names.items():
            values[name] = getattr(self, field)
            for suffix in ("_pole_hz", "_henry"):
                extra = getattr(self, field + suffix, None)
                if extra:
                    values[name + suffix] = extra
        return values


# NETWORK
def _substitutions(values):
    _validate(values)

    # an output without RL is left open, and R2 has no Cc across it unless one is given
    subs = {RL: sympy.oo, Cc: sympy.Integer(0)}
    for name, symbol in SYMBOLS.items():
        if name in values:
            subs[symbol] = sympy.sympify(values[name])

    for name in GAINS:
        hz = values.get(f"{name}_pole_hz")
        if hz is not None:
            gain = subs.get(SYMBOLS[name], SYMBOLS[name])
            subs[SYMBOLS[name]] = gain / (1 + s / (2 * sympy.pi * sympy.sympify(hz)))
    for name in SERIES:
        henry = values.get(f"{name}_henry")
        if henry:
            ohm = subs.get(SYMBOLS[name], SYMBOLS[name])
            subs[SYMBOLS[name]] = ohm + s * sympy.sympify(henry)
    return subs


def _solve(values, output):
    subs = _substitutions(dict(values or {}))
    i_in, i_y2, i_ap = sympy.symbols("i_in i_y2 i_ap")
    v_x1, v_z1, v_y2, v_iout, v_out = sympy.symbols("v_x1 v_z1 v_y2 v_iout v_out")

    # VCII1 X1 node, Z1 through R2 parallel Cc into Y2
    equations = [
        beta1 * i_in + v_x1 * (1 / R1 + 1 / r_x1 + s * C),
        v_z1 - alpha1 * v_x1 + r_z1 * i_y2,
        (v_z1 - v_y2) * (1 + s * Cc * R2) - R2 * i_y2,
        v_y2 - r_y2 * i_y2,
    ]
    unknowns = [v_x1, v_z1, v_y2, i_y2]

    # IOUT held at AGND, or loaded by R3 and buffered by Z2
    if output == "current":
        equations.append(i_ap + eta1 * i_in + beta2 * i_y2)
        unknowns.append(i_ap)
        target = i_ap
    else:
        equations.append(eta1 * i_in + beta2 * i_y2 + v_iout * (1 / R3 + 1 / r_x2))
        equations.append(v_out - alpha2 * v_iout + r_z2 * v_out / RL)
        unknowns += [v_iout, v_out]
        target = v_out

    # substitute before solving, so an infinite r_x drops its term instead of giving oo/oo
    equations = [equation.xreplace(subs) for equation in equations]
    solution = sympy.solve(equations, unknowns, dict=True)
    if len(solution) != 1:
        raise NavapError("the filter equations have no single solution for these values")
    return sympy.cancel(sympy.together(solution[0][target] / i_in))


def ideal():
    return (1 - s * C * R1) / (1 + s * C * R1)


def current_mode(values=None):
    """i_AP / i_in with IOUT held at AGND. A circuit value that is not given stays a symbol, except Cc,
    which is 0 unless given."""
    return _solve(values, "current")


def transimpedance(values=None):
    """VOUT / i_in with R3 from IOUT to AGND. Without RL the output is open and r_z2 drops out."""
    return _solve(values, "transimpedance")


def response(values, hz, output="current"):
    """Complex transfer at each frequency in hz, with every circuit value given as a number."""
    if output not in ("current", "transimpedance"):
        raise NavapError(f"output must be current or transimpedance, not '{output}'")
    expression = _solve(values, output)
    free = sorted(symbol.name for symbol in expression.free_symbols - {s})
    if free:
        raise NavapError(f"the {output} response needs values for {', '.join(free)}")

    function = sympy.lambdify(s, expression, "numpy")
    omega = 2j * numpy.pi * numpy.asarray(hz, dtype=float)
    return numpy.broadcast_to(function(omega), omega.shape).astype(complex)


def crossing_hz(values):
    """Frequency where the current-mode phase passes -90 degrees, for constant parameters."""
    _validate(values)
    dynamic = sorted(name for name, value in values.items() if name.endswith(("_pole_hz", "_henry")) and value)
    if dynamic:
        raise NavapError(f"the crossing formula holds for constant parameters, not with {', '.join(dynamic)}")
    if values.get("Cc"):
        raise NavapError("the crossing formula holds without Cc across R2")

    needed = ("C", "R1", "R2", "alpha1", "beta1", "beta2", "eta1", "r_x1", "r_y2", "r_z1")
    missing = [name for name in needed if name not in values]
    if missing:
        raise NavapError(f"the crossing formula needs {', '.join(missing)}")
    try:
        value = {name: float(values[name]) for name in needed}
    except TypeError:
        raise NavapError("the crossing formula takes numbers, not symbols") from None

    r1_parallel = 1 / (1 / value["R1"] + 1 / value["r_x1"])
    a = (value["alpha1"] * value["beta1"] * value["beta2"] * r1_parallel
         / (value["R2"] + value["r_z1"] + value["r_y2"]))
    if value["eta1"] <= 0 or a <= value["eta1"]:
        raise NavapError(f"the phase never passes -90 degrees with a = {a:.4g} and eta1 = {value['eta1']:.4g}")
    return math.sqrt((a - value["eta1"]) / value["eta1"]) / (2 * math.pi * value["C"] * r1_parallel)
