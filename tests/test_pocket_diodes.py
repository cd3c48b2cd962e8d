import ast
import math
import re
from pathlib import Path

import pytest

from simstep import kit as kits
from simstep import spice

CORNER = {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 30}  # the models' tref
DIODES = {
    "pw2dn": "sky130_fd_pr__model__parasitic__diode_pw2dn",
    "ps2dn": "sky130_fd_pr__model__parasitic__diode_ps2dn",
}
NEEDED = ("level", "tlevc", "tref", "cj", "mj", "pb", "cjsw", "mjsw", "php", "cta", "ctp", "tpb", "tphp")
NGSPICE_REFERENCE = 27.0  # C
AREA = 200.0  # um^2
PERIMETER = 60.0  # um
REVERSE = 1.8
FORWARD = 0.3
FREQUENCY = 1e6
TOLERANCE = 0.01

# diode, case: area, perimeter, cathode above anode
CASES = {}
for _diode in DIODES:
    CASES[_diode, "reverse"] = (AREA, PERIMETER, REVERSE)
    CASES[_diode, "zero"] = (AREA, PERIMETER, 0.0)
    CASES[_diode, "forward"] = (AREA, PERIMETER, -FORWARD)
    CASES[_diode, "double area"] = (2 * AREA, PERIMETER, REVERSE)


class ModelError(Exception):
    pass


def within(simulated, hand, tolerance):
    return abs(simulated - hand) <= tolerance * abs(hand)


# KIT TEXT

ASSIGNMENT = re.compile(r"^(?:\.param\s+|\+\s*)(\w+)\s*=\s*(\S.*?)\s*$", re.IGNORECASE)
MODEL_SETTING = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")


def header_texts(lines):
    """The model header's own lines, then the text of every file it includes."""
    texts = ["\n".join(line for line in lines if not line.startswith(".include"))]
    for line in lines:
        if line.startswith(".include"):
            texts.append(Path(line.split(maxsplit=1)[1]).read_text())
    return texts


def global_parameters(texts):
    """{name: set of expressions} of every .param outside a subcircuit."""
    found = {}
    for text in texts:
        statement, depth = None, 0
        for line in text.split("\n"):
            stripped = line.strip()
            if not stripped or stripped.startswith("*"):
                continue
            word = stripped.split()[0].lower()
            if word == ".subckt":
                depth += 1
            elif word == ".ends":
                depth -= 1
            if not stripped.startswith("+"):
                statement = word
            match = ASSIGNMENT.match(stripped)
            if depth == 0 and statement == ".param" and match:
                found.setdefault(match[1].lower(), set()).add(match[2])
    return found


def evaluate(expression, parameters, seen=()):
    text = expression.strip().strip("'").replace("{", "(").replace("}", ")")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError:
        raise ModelError(f"cannot read {expression!r}") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
            left, right = walk(node.left), walk(node.right)
            return {ast.Add: left + right, ast.Sub: left - right, ast.Mult: left * right,
                    ast.Div: left / right if right else math.nan, ast.Pow: left**right}[type(node.op)]
        # Monte Carlo draws are taken at their mean, and the kit switches them off at tt anyway
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in ("gauss", "agauss") and node.args:
            return walk(node.args[0])
        if isinstance(node, ast.Name):
            return parameter(node.id.lower(), parameters, seen)
        raise ModelError(f"cannot read {expression!r}")

    value = walk(tree)
    if not isinstance(value, float) or not math.isfinite(value):
        raise ModelError(f"{expression!r} is not a number")
    return value


def parameter(name, parameters, seen=()):
    if name in seen:
        raise ModelError(f"parameter {name} depends on itself")
    if name not in parameters:
        raise ModelError(f"no parameter {name} in the kit's models")
    if len(parameters[name]) != 1:
        raise ModelError(f"parameter {name} is set {len(parameters[name])} different ways")
    return evaluate(next(iter(parameters[name])), parameters, (*seen, name))


def diode_model(text, subckt, parameters):
    """Junction capacitance and temperature figures of a kit diode subcircuit, as numbers."""
    block = re.search(rf"^\.subckt[ \t]+{re.escape(subckt)}[ \t](.*?)^\.ends[ \t]+{re.escape(subckt)}[ \t]*$",
                      text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise ModelError(f"no subcircuit {subckt}")
    lines = [line.strip() for line in block[1].split("\n")]
    instance = [line for line in lines if re.fullmatch(r"d\S*\s+a\s+c\s+\S+\s+area\s*=\s*\{area\}\s+pj\s*=\s*\{perim\}", line, re.I)]
    if len(instance) != 1:
        raise ModelError(f"{subckt}: not one diode from a to c at area {{area}} and pj {{perim}}")
    name = instance[0].split()[3]

    heads = [number for number, line in enumerate(lines) if re.match(rf"\.model\s+{re.escape(name)}\s+d\b", line, re.I)]
    if len(heads) != 1:
        raise ModelError(f"{subckt}: not one diode model {name}")
    card = lines[heads[0]].split(maxsplit=3)[3:]
    for line in lines[heads[0] + 1:]:
        if line.startswith("+"):
            card.append(line[1:])
        elif line and not line.startswith("*"):
            break

    settings = {}
    for setting in card:
        if MODEL_SETTING.sub("", setting).strip():
            raise ModelError(f"{subckt}: cannot read {setting.strip()!r} in model {name}")
        for key, value in MODEL_SETTING.findall(setting):
            if key.lower() in settings:
                raise ModelError(f"{subckt}: model {name} sets {key} twice")
            settings[key.lower()] = value

    figures = {}
    for key in NEEDED:
        if key not in settings:
            raise ModelError(f"{subckt}: model {name} gives no {key}")
        try:
            figures[key] = evaluate(settings[key], parameters)
        except ModelError as error:
            raise ModelError(f"{subckt}: {key}: {error}") from None
    return figures


# HAND FIGURES

def hand_capacitance(model, area, perimeter, reverse, temp):
    """Small-signal junction capacitance in F; cj and cjsw are per um^2 and per um, as the kit's area and perim."""
    if model["level"] != 3 or model["tlevc"] != 1:
        raise ModelError(f"level {model['level']:g}, tlevc {model['tlevc']:g}: the hand figure covers level 3, tlevc 1 only")

    # With tlevc = 1 ngspice shifts cj, cjsw, pb and php by cta, ctp, tpb and tphp times the rise
    # above its own 27 C reference, not above the model's tref, so at 30 C these terms stay in.
    rise = temp - NGSPICE_REFERENCE
    cj = model["cj"] * (1 + model["cta"] * rise)
    cjsw = model["cjsw"] * (1 + model["ctp"] * rise)
    pb = model["pb"] - model["tpb"] * rise
    php = model["php"] - model["tphp"] * rise

    bottom = cj * area / (1 + reverse / pb) ** model["mj"]
    side = cjsw * perimeter / (1 + reverse / php) ** model["mjsw"]
    return bottom + side


# FIXTURES

@pytest.fixture(scope="module")
def kit():
    return kits.load("sky130")


@pytest.fixture(scope="module")
def header(kit):
    return spice.model_header(kit, CORNER)


@pytest.fixture(scope="module")
def texts(header):
    return header_texts(header)


@pytest.fixture(scope="module")
def parameters(texts):
    return global_parameters(texts)


@pytest.fixture(scope="module")
def diode_text(header):
    found = [Path(line.split()[1]) for line in header if line.startswith(".include") and line.endswith("/models_diodes.spice")]
    assert len(found) == 1, "the tt model header includes no single diode model file"
    return found[0].read_text()


@pytest.fixture(scope="module")
def models(diode_text, parameters):
    return {diode: diode_model(diode_text, subckt, parameters) for diode, subckt in DIODES.items()}


@pytest.fixture(scope="module")
def simulated(header, tmp_path_factory):
    """{(diode, case): capacitance in F} from an ac analysis of every case in one deck."""
    lines = ["* pocket junction diodes at 1 MHz", *header]
    control = [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    names = {}
    for number, ((diode, case), (area, perimeter, cathode)) in enumerate(CASES.items()):
        lines += [f"x{number} 0 c{number} {DIODES[diode]} area={area:g} perim={perimeter:g}",
                  f"v{number} c{number} 0 dc {cathode:g} ac 1"]
        control += [f"let cap{number} = -imag(i(v{number}))/(2*pi*{FREQUENCY:g})", f"print cap{number}"]
        names[diode, case] = f"cap{number}"
    deck = "\n".join([*lines, *control, ".endc", ".end"])

    printed = spice.run(deck, tmp_path_factory.mktemp("pocket_diodes"))
    found = spice.values(printed, list(names.values()))
    return {key: found[name] for key, name in names.items()}


# KIT MODELS

@pytest.mark.parametrize("diode", DIODES)
def test_model_is_level_3_at_a_30_c_reference(models, diode):
    model = models[diode]
    assert (model["level"], model["tlevc"], model["tref"]) == (3, 1, CORNER["temp"])
    assert all(model[key] > 0 for key in ("cj", "mj", "pb", "cjsw", "mjsw", "php"))


def test_missing_model_parameter_fails(diode_text, parameters):
    patched = re.sub(r"^\+ mj = 0\.33982\n", "", diode_text, count=1, flags=re.MULTILINE)
    assert patched != diode_text
    with pytest.raises(ModelError, match="gives no mj"):
        diode_model(patched, DIODES["pw2dn"], parameters)


@pytest.mark.parametrize("garbled", ["0.33982q", "{0.33982*sw_nokit_cj}", "{0.33982*}"])
def test_garbled_model_parameter_fails(diode_text, parameters, garbled):
    patched = re.sub(r"^\+ mj = 0\.33982$", f"+ mj = {garbled}", diode_text, count=1, flags=re.MULTILINE)
    assert patched != diode_text
    with pytest.raises(ModelError, match="mj"):
        diode_model(patched, DIODES["pw2dn"], parameters)


def test_missing_global_parameter_fails(diode_text, parameters):
    patched = {name: value for name, value in parameters.items() if name != "sw_dnw_sub_cj"}
    with pytest.raises(ModelError, match="no parameter sw_dnw_sub_cj"):
        diode_model(diode_text, DIODES["ps2dn"], patched)


def test_missing_subcircuit_fails(diode_text, parameters):
    with pytest.raises(ModelError, match="no subcircuit"):
        diode_model(diode_text, "sky130_fd_pr__model__parasitic__diode_nokit", parameters)


# SIMULATED AGAINST HAND

@pytest.mark.parametrize("case, reverse", [("reverse", REVERSE), ("zero", 0.0)])
@pytest.mark.parametrize("diode", DIODES)
def test_simulated_capacitance_matches_hand(models, simulated, diode, case, reverse):
    hand = hand_capacitance(models[diode], AREA, PERIMETER, reverse, CORNER["temp"])
    assert within(simulated[diode, case], hand, TOLERANCE)


@pytest.mark.parametrize("diode", DIODES)
def test_forward_bias_misses_the_reverse_figure(models, simulated, diode):
    hand = hand_capacitance(models[diode], AREA, PERIMETER, REVERSE, CORNER["temp"])
    assert not within(simulated[diode, "forward"], hand, TOLERANCE)


@pytest.mark.parametrize("diode", DIODES)
def test_doubled_area_misses_the_figure(models, simulated, diode):
    hand = hand_capacitance(models[diode], AREA, PERIMETER, REVERSE, CORNER["temp"])
    assert not within(simulated[diode, "double area"], hand, TOLERANCE)


# TOLERANCE

@pytest.mark.parametrize("hand", [63.4e-15, -63.4e-15])
def test_within_holds_to_the_limit_and_fails_just_past_it(hand):
    assert within(hand * 1.0099, hand, TOLERANCE)
    assert within(hand * 0.9901, hand, TOLERANCE)
    assert not within(hand * 1.0101, hand, TOLERANCE)
    assert not within(hand * 0.9899, hand, TOLERANCE)
    assert not within(hand * 2, hand, TOLERANCE)
    assert not within(-hand, hand, TOLERANCE)
