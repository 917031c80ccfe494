import ast
import math
import re

import pytest

from navap.analysis import polyres
from navap.errors import NavapError
from navap.kits import load
from navap.prims.resarray import ResArray
from tests.spice import run_ngspice, sky130_lib


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def test_strip_by_hand(kit):
    # 5.73 um by 17.725 um at 25 C: body 2000 * 17.6658 / 5.674, heads 188.2 / 7.084 each
    body, head = polyres.terms(kit, 5.73, 17.725, temp_c=25.0)
    assert body == pytest.approx(2000 * 17.6658 / 5.674, rel=1e-6)
    assert head == pytest.approx(188.2 / 7.084, rel=1e-6)


def test_length_inverts_value(kit):
    length = polyres.strip_length_um(kit, 5.73, 6250.0)
    assert polyres.strip_ohm(kit, 5.73, length) == pytest.approx(6250.0, abs=2.0)


def test_temperature_sense(kit):
    cold = polyres.strip_ohm(kit, 5.73, 17.725, temp_c=-40)
    hot = polyres.strip_ohm(kit, 5.73, 17.725, temp_c=125)
    assert cold > hot
    # body tc1 of -2.47e-3/K over 100 K is about -25%
    assert hot / polyres.strip_ohm(kit, 5.73, 17.725, temp_c=25) == pytest.approx(0.78, abs=0.02)


def test_corner_sense(kit):
    low = polyres.strip_ohm(kit, 5.73, 17.725, corner="low")
    high = polyres.strip_ohm(kit, 5.73, 17.725, corner="high")
    assert low < polyres.strip_ohm(kit, 5.73, 17.725) < high


def test_ratio_sigma_by_hand(kit):
    # one 5.73 x 17.725 strip: body 4.64 % / sqrt(101.6), heads 6.3 % / sqrt(5.73) on 0.85 % of the value
    body, head = polyres.terms(kit, 5.73, 17.725)
    total = body + 2 * head
    strip = math.hypot(body / total * 4.64 / math.sqrt(5.73 * 17.725), 2 * head / total * 6.3 / math.sqrt(5.73))
    expected = strip / math.sqrt(5) * math.sqrt(1 / 4 + 1 / 2)
    assert polyres.ratio_sigma_pct(kit, 5.73, 17.725, 5, 4, 2) == pytest.approx(expected, rel=1e-9)
    assert 0.15 < expected < 0.2


def test_bad_input(kit):
    with pytest.raises(NavapError, match="not one of"):
        polyres.terms(kit, 3.0, 10.0)
    with pytest.raises(NavapError, match="corner"):
        polyres.strip_ohm(kit, 5.73, 10.0, corner="slow")
    with pytest.raises(NavapError, match="no body"):
        polyres.terms(kit, 5.73, 0.05)
    with pytest.raises(NavapError, match="below the two heads"):
        polyres.strip_length_um(kit, 5.73, 40.0)


UNIT_DECK = """* one rarray unit against the kit model
.lib {lib} tt
.temp 27
{strips}
vp p 0 {vp}
vn n 0 {vn}
vsub sub 0 0
.control
op
let r = (v(p)-v(n))/(-i(vp))
echo "unit_ohm = $&r"
.endc
.end
"""


def test_unit_against_ngspice(kit, tmp_path):
    array = ResArray(kit, 1250, "R1:1s")
    strips = "\n".join(f"xr{k} p n sub {array.device} l={array.strip_l_um:.3f}" for k in range(array.strips))
    deck = UNIT_DECK.format(lib=sky130_lib(), strips=strips, vp=1.13, vn=1.03)
    values = run_ngspice(deck, tmp_path / "unit")
    ours = polyres.strip_ohm(kit, array.strip_w_um, array.strip_l_um) / array.strips
    assert values["unit_ohm"] == pytest.approx(ours, rel=0.01)
    assert values["unit_ohm"] == pytest.approx(1250, rel=0.01)


TC_DECK = """* one strip at two temperatures
.lib {lib} tt
xr1 p 0 0 sky130_fd_pr__res_xhigh_po_5p73 l=17.725
vp p 0 0.1
.control
option temp=25
op
let cool = 0.1/(-i(vp))
echo "cool_ohm = $&cool"
option temp=125
op
let warm = 0.1/(-i(vp))
echo "warm_ohm = $&warm"
.endc
.end
"""


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="ngspice 45 drops the model tc1 of the kit's body resistor, "
                   "whose value is an expression of its own voltage; the strip falls 0.15% from 25 C to 125 C")
def test_body_tc_in_ngspice(kit, tmp_path):
    values = run_ngspice(TC_DECK.format(lib=sky130_lib()), tmp_path / "tc")
    ours = polyres.strip_ohm(kit, 5.73, 17.725, temp_c=125) / polyres.strip_ohm(kit, 5.73, 17.725, temp_c=25)
    assert values["warm_ohm"] / values["cool_ohm"] == pytest.approx(ours, rel=0.02)


# KIT CARD READER

CARD_FUNCTIONS = {
    "max": max,
    "min": min,
    "abs": abs,
    "sqrt": math.sqrt,
    "tanh": math.tanh,
    "log": math.log,
    # statistical terms at their mean; the tt section switches them off anyway
    "gauss": lambda mean, *spread: mean,
    "agauss": lambda mean, *spread: mean,
}
CARD_OPERATORS = {
    ast.Add: lambda a, b: a + b,
    ast.Sub: lambda a, b: a - b,
    ast.Mult: lambda a, b: a * b,
    ast.Div: lambda a, b: a / b,
    ast.Pow: lambda a, b: a ** b,
}
ASSIGNMENT = re.compile(r"(?:^|\s)(\w+)\s*=(?!=)\s*")
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"


class CardError(RuntimeError):
    pass


class Scope:
    """SPICE parameters by lower-case name, evaluated on first use."""

    def __init__(self, expressions, parent=None):
        self.expressions = expressions
        self.parent = parent
        self.values = {}

    def __getitem__(self, name):
        name = name.lower()
        if name in self.expressions:
            if name not in self.values:
                self.values[name] = None
                self.values[name] = card_value(self.expressions[name], self)
            if self.values[name] is None:
                raise CardError(f"kit card parameter {name} refers to itself")
            return self.values[name]
        if self.parent is not None:
            return self.parent[name]
        raise CardError(f"kit card parameter {name} is not defined")


def card_value(text, scope):
    """Evaluate a SPICE expression at zero bias; anything outside plain arithmetic raises."""
    try:
        tree = ast.parse(text.replace("{", "(").replace("}", ")").strip(), mode="eval")
    except SyntaxError as error:
        raise CardError(f"kit card expression not parsed: {text}") from error

    def evaluate(node):
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            return scope[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = evaluate(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in CARD_OPERATORS:
            return CARD_OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            function = node.func.id.lower()
            if function == "v":
                return 0.0
            if function in CARD_FUNCTIONS:
                return CARD_FUNCTIONS[function](*(evaluate(argument) for argument in node.args))
        raise CardError(f"kit card expression not parsed: {text}")

    return evaluate(tree.body)


def spice_statements(text):
    statements = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise CardError(f"continuation with no statement: {raw}")
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line)
    return statements


def assignments(text):
    """Split `a b name = value name = value` into the leading words and the values."""
    marks = list(ASSIGNMENT.finditer(text))
    if not marks:
        return text.split(), {}
    values = {}
    for mark, following in zip(marks, marks[1:] + [None]):
        value = text[mark.end():following.start() if following else len(text)].strip()
        if not value:
            raise CardError(f"no value for {mark.group(1)} in: {text}")
        values[mark.group(1).lower()] = value
    return text[:marks[0].start()].split(), values


def block(statements, opens, closing, what):
    """Opening statement and the statements up to `closing` of the one block whose words `opens` accepts."""
    starts = [k for k, statement in enumerate(statements) if opens(statement.lower().split())]
    if len(starts) != 1:
        raise CardError(f"no single {what} in the kit card")
    inside = []
    for statement in statements[starts[0] + 1:]:
        if statement.lower().startswith(closing):
            return statements[starts[0]], inside
        inside.append(statement)
    raise CardError(f"{what} has no {closing}")


def card_parameters(statements):
    expressions = {}
    for statement in statements:
        words = statement.split(None, 1)
        if words[0].lower() != ".param":
            continue
        leading, values = assignments(words[1] if len(words) > 1 else "")
        if leading:
            raise CardError(f"kit card .param not parsed: {statement}")
        for name, value in values.items():
            if expressions.get(name, value) != value:
                raise CardError(f"kit card parameter {name} is defined twice")
            expressions[name] = value
    return expressions


def corner_scope(library, corner):
    """Global parameters of one corner section of the combined library, with its included parameter files."""
    statements = spice_statements(library.read_text())
    _, section = block(statements, lambda words: words == [".lib", corner], ".endl", f".lib {corner}")

    includes = [statement.split(None, 1)[1].strip("'\" ") for statement in section
                if statement.lower().startswith(".include")]
    parameter_files = [name for name in includes
                       if re.fullmatch(r"continuous/(parameters_\w+|models_global)\.spice", name)]
    models = [name for name in includes if name == "continuous/models_resistors.spice"]
    if not parameter_files or len(models) != 1:
        raise CardError(f".lib {corner} does not include the continuous parameter and resistor files")

    expressions = card_parameters(section)
    for name in parameter_files:
        for parameter, value in card_parameters(spice_statements((library.parent / name).read_text())).items():
            if expressions.get(parameter, value) != value:
                raise CardError(f"kit card parameter {parameter} is defined twice")
            expressions[parameter] = value
    return Scope(expressions), (library.parent / models[0]).read_text()


def resistor_card(models_text, globals_scope, subckt, w_um, l_um):
    """Zero-bias body and head values of one strip and their model TC, all from the kit's subcircuit."""
    opening, body = block(spice_statements(models_text), lambda words: words[:2] == [".subckt", subckt], ".ends",
                          f".subckt {subckt}")

    # subcircuit scope
    _, header = assignments(opening)
    local = dict(header, w=repr(w_um), l=repr(l_um))
    local.update(card_parameters(body))
    scope = Scope(local, globals_scope)

    # instances and models
    resistors = {}
    models = {}
    for statement in body:
        leading, values = assignments(statement)
        if not leading:
            raise CardError(f"kit card statement not parsed: {statement}")
        if leading[0].lower() == ".model":
            if len(leading) != 3 or leading[2].lower() != "r":
                raise CardError(f"kit card .model not parsed: {statement}")
            models[leading[1].lower()] = values
        elif leading[0].lower().startswith("r"):
            if len(leading) != 4 or set(values) != {"r"}:
                raise CardError(f"kit card resistor not parsed: {statement}")
            resistors[leading[0].lower()] = (leading[3].lower(), values["r"])
    if sorted(resistors) != ["rbody", "rend1", "rend2"]:
        raise CardError(f".subckt {subckt} has resistors {sorted(resistors)}, not rend1, rbody and rend2")
    if resistors["rend1"] != resistors["rend2"]:
        raise CardError(f".subckt {subckt} has two different heads")

    card = {}
    for part, instance in (("body", "rbody"), ("head", "rend1")):
        model, value = resistors[instance]
        if model not in models:
            raise CardError(f"no .model {model} in .subckt {subckt}")
        missing = {"tc1", "tc2", "tnom"} - set(models[model])
        if missing:
            raise CardError(f".model {model} has no {', '.join(sorted(missing))}")
        card[part] = {"ohm": card_value(value, scope),
                      **{name: card_value(models[model][name], scope) for name in ("tc1", "tc2", "tnom")}}

    # body tc1 as the older library gives it
    bare = Scope({SHEET_PARAMETER: "0"}, scope)
    card["body"]["tc1_without_sheet"] = card_value(models[resistors["rbody"][0]]["tc1"], bare)
    return card


def sky130_card(w_um, l_um, corner="tt"):
    scope, models_text = corner_scope(sky130_lib(), corner)
    return resistor_card(models_text, scope, "sky130_fd_pr__res_xhigh_po", w_um, l_um)


LINEAR_DECK = """* res_xhigh_po strip as linear resistors from the kit card
rend1 p t1 reshead r={head_ohm!r}
rbody t1 t2 resbody r={body_ohm!r}
rend2 t2 0 reshead r={head_ohm!r}
rend3 q u1 reshead r={head_ohm!r}
rbare u1 u2 resbare r={body_ohm!r}
rend4 u2 0 reshead r={head_ohm!r}
vp p 0 0.1
vq q 0 0.1
.model reshead r tc1={head_tc1!r} tc2={head_tc2!r} tnom={head_tnom!r}
.model resbody r tc1={body_tc1!r} tc2={body_tc2!r} tnom={body_tnom!r}
.model resbare r tc1={bare_tc1!r} tc2={body_tc2!r} tnom={body_tnom!r}
.control
option temp={body_tnom!r}
op
let card = 0.1/(-i(vp))
let bare = 0.1/(-i(vq))
echo "cool_ohm = $&card"
option temp=125
op
let card = 0.1/(-i(vp))
let bare = 0.1/(-i(vq))
let card_ratio = card/op1.card
let bare_ratio = bare/op1.bare
echo "warm_ohm = $&card"
echo "bare_warm_ohm = $&bare"
echo "card_ratio = $&card_ratio"
echo "bare_ratio = $&bare_ratio"
.endc
.end
"""


def test_body_tc_against_linear_card(kit, tmp_path):
    card = sky130_card(5.73, 17.725)
    body, head = card["body"], card["head"]
    assert head["tnom"] == body["tnom"]
    deck = LINEAR_DECK.format(
        head_ohm=head["ohm"], body_ohm=body["ohm"], head_tc1=head["tc1"], head_tc2=head["tc2"],
        head_tnom=head["tnom"], body_tc1=body["tc1"], body_tc2=body["tc2"], body_tnom=body["tnom"],
        bare_tc1=body["tc1_without_sheet"])
    values = run_ngspice(deck, tmp_path / "linear")

    cool = polyres.strip_ohm(kit, 5.73, 17.725, temp_c=body["tnom"])
    warm = polyres.strip_ohm(kit, 5.73, 17.725, temp_c=125)
    assert values["cool_ohm"] == pytest.approx(cool, rel=1e-4)
    assert values["warm_ohm"] == pytest.approx(warm, rel=0.01)
    assert values["card_ratio"] == pytest.approx(warm / cool, rel=0.01)

    # the older library's body tc1, without the rs term, must fall outside the tolerance
    assert abs(values["bare_ratio"] / (warm / cool) - 1) > 0.01


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"(?m)^\.model resbody .*$", "", text), "no .model resbody"),
    (lambda text: re.sub(r"(?m)^(\.model resbody r) tc1 = \{[^}]*\}", r"\1", text), "has no tc1"),
    (lambda text: text.replace("-5e-7*sw_sky130", "-5e-7 sw_sky130"), "not parsed"),
], ids=["model_missing", "tc1_missing", "expression_garbled"])
def test_card_reader_refuses(change, message):
    scope, models_text = corner_scope(sky130_lib(), "tt")
    changed = change(models_text)
    assert changed != models_text
    with pytest.raises(CardError, match=message):
        resistor_card(changed, scope, "sky130_fd_pr__res_xhigh_po", 5.73, 17.725)
