"""Device mismatch as the sign-off models draw it: one delvto per device, and its sigma for a size."""

import math
import os
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path


@dataclass
class Sensitivity:
    """How much figures move for a shift of one device's delvto."""

    device: str        # where it sits, in the schematic's terms, e.g. "column.xcell15.xnr1"
    model: str         # kit device, e.g. "sky130_fd_pr__nfet_01v8"
    w: float           # um
    l: float           # um
    slope: dict = field(default_factory=dict)   # figure name -> d figure / d delvto (SI per V)


class MismatchError(ValueError):
    pass


# continuous models, as the sign-off header loads them
CONTINUOUS = Path("sky130A/libs.tech/combined/continuous")


def nfet_geometry(w, l):
    """Factor on swx_vth, and so on the mismatch term, in the delvto of subcircuit
    sky130_fd_pr__nfet_01v8 of the continuous models_fet.spice."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


# Per model: the parameter of the subcircuit whose sum holds the mismatch term, what delvto must
# read for the geometry factor below to apply (None: the term is a summand of delvto itself), and
# that factor. The kit's expressions are checked at run time, so that a kit with other factors
# fails here rather than giving a wrong sigma.
MODELS = {
    "sky130_fd_pr__nfet_01v8": (
        "swx_vth", "swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)",
        nfet_geometry),
    "sky130_fd_pr__pfet_01v8": ("delvto", None, lambda w, l: 1.0),
    "sky130_fd_pr__pfet_01v8_hvt": ("delvto", None, lambda w, l: 1.0),
}

EXPRESSION = re.compile(r"(\w+)\s*=\s*\{([^{}]*)\}")
NUMBER_PARAM = re.compile(r"^\+?\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*(;.*)?$")


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def mismatch_term(model):
    return f"sw_mm_vth0_{model}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"


def summands(expression):
    """Top-level terms of a sum as (sign, term); the minus of an exponent is no sign."""
    terms, depth, start, sign = [], 0, 0, 1
    for k, char in enumerate(expression):
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        elif char in "+-" and depth == 0:
            exponent = (k >= 2 and expression[k - 1] in "eE"
                        and (expression[k - 2].isdigit() or expression[k - 2] == "."))
            if k == start or exponent:
                if k == start and char == "-":
                    sign = -sign
                if k == start:
                    start = k + 1
                continue
            terms.append((sign, expression[start:k]))
            sign, start = (1 if char == "+" else -1), k + 1
    terms.append((sign, expression[start:]))
    return terms


@lru_cache(maxsize=None)
def subcircuit_parameters(path, model):
    """The brace expressions of a subcircuit's parameter lines and device line, up to its first
    .model, whitespace removed, by lower-case name."""
    text = Path(path).read_text(errors="replace").splitlines()
    start = [k for k, line in enumerate(text)
             if line.split()[:2] == [".subckt", model]]
    if len(start) != 1:
        raise MismatchError(f"{path}: expected one .subckt {model}, found {len(start)}")
    logical = []
    for line in text[start[0] + 1:]:
        stripped = line.strip()
        if stripped.lower().startswith((".model", ".ends")):
            break
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and logical:
            logical[-1] += " " + stripped[1:]
        else:
            logical.append(stripped)
    found = {}
    for line in logical:
        for name, expression in EXPRESSION.findall(line):
            found[name.lower()] = re.sub(r"\s+", "", expression)
    return found


@lru_cache(maxsize=None)
def global_parameters(path):
    """Numeric parameters of a .param block file, by lower-case name; a name defined twice fails."""
    found = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = NUMBER_PARAM.match(line.strip())
        if not match:
            continue
        name = match.group(1).lower()
        if name in found:
            raise MismatchError(f"{path}: {match.group(1)} defined twice")
        found[name] = float(match.group(2))
    return found


def vth0_slope(model, root=None):
    """Matching constant sw_mm_vth0_<model> of the continuous models (V um)."""
    path = (root or pdk_root()) / CONTINUOUS / "models_global.spice"
    try:
        slopes = global_parameters(str(path))
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error.strerror}") from None
    name = f"sw_mm_vth0_{model}"
    if name not in slopes:
        raise MismatchError(f"{path}: no parameter {name}")
    if not slopes[name] > 0:
        raise MismatchError(f"{path}: {name} = {slopes[name]:g}, not above zero")
    return slopes[name]


def check_expression(model, root=None):
    """Fail unless the subcircuit's delvto has the mismatch term where MODELS expects it."""
    path = (root or pdk_root()) / CONTINUOUS / "models_fet.spice"
    try:
        parameters = subcircuit_parameters(str(path), model)
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error.strerror}") from None
    holder, delvto, _ = MODELS[model]
    term = mismatch_term(model).lower()
    lowered = {name: expression.lower() for name, expression in parameters.items()}
    users = [name for name, expression in lowered.items() if term in expression]
    if users != [holder]:
        raise MismatchError(f"{path}: {model} carries its mismatch term in "
                            f"{users or 'no parameter'}, expected {holder} alone")
    if summands(lowered[holder]).count((1, term)) != 1:
        raise MismatchError(f"{path}: {model}: the mismatch term is not a summand of {holder}")
    if delvto is not None and lowered.get("delvto") != delvto.lower():
        raise MismatchError(f"{path}: {model}: delvto reads {parameters.get('delvto')}, "
                            f"expected {delvto}")


def sigma_delvto(model, w, l):
    """Standard deviation of delvto (V) that the continuous models give a device of model and
    size (w, l in um), at mult = 1 and mismatch_factor = 1."""
    if model not in MODELS:
        raise MismatchError(f"no mismatch known for model {model!r}")
    if not (w > 0 and l > 0):
        raise MismatchError(f"{model}: size {w} / {l} um is not positive")
    check_expression(model)
    return vth0_slope(model) / math.sqrt(w * l) * MODELS[model][2](w, l)
