# ----------------------------------------------------------------------------
# params.py -- model parameter files of one corner
# ----------------------------------------------------------------------------

import math
from pathlib import Path

# Ring A runs from vinp and ring B from vinn. Each fit gives transitions per
# clk period against its own input less vcm_v, lowest order first. The gm
# densities are input-referred and one-sided, flicker as coefficient / f.
# The ring densities are relative frequency noise, an estimate from .noise.
SCALARS = ("fclk_hz", "vcm_v", "gm_white_a", "gm_flicker_a", "gm_white_b", "gm_flicker_b",
           "ring_white", "ring_flicker")
COUNTS = ("fit_order",)
WORDS = ("corner",)
SIDES = ("a", "b")
MAX_ORDER = 8


class ParamsError(ValueError):
    """A parameter file that cannot be used."""


def fit_keys(order):
    return [f"fit_{side}_{power}" for side in SIDES for power in range(order + 1)]


def required_keys(order):
    return [*WORDS, *COUNTS, *SCALARS, *fit_keys(order)]


def parse_params(text, source="parameters"):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParamsError(f"{source}:{number}: expected 'name value', got {line!r}")
        name, value = fields
        if name in values:
            raise ParamsError(f"{source}:{number}: {name} is given twice")
        values[name] = value

    if "fit_order" not in values:
        raise ParamsError(f"{source}: fit_order is missing")
    try:
        order = int(values["fit_order"])
    except ValueError:
        raise ParamsError(f"{source}: fit_order {values['fit_order']!r} is not an integer") from None
    if not 1 <= order <= MAX_ORDER:
        raise ParamsError(f"{source}: fit_order {order} is outside 1 to {MAX_ORDER}")

    expected = required_keys(order)
    missing = [name for name in expected if name not in values]
    unknown = [name for name in values if name not in expected]
    if missing:
        raise ParamsError(f"{source}: missing {', '.join(missing)}")
    if unknown:
        raise ParamsError(f"{source}: unknown {', '.join(unknown)}")

    params = {"corner": values["corner"], "fit_order": order}
    for name in expected:
        if name in params:
            continue
        try:
            number = float(values[name])
        except ValueError:
            raise ParamsError(f"{source}: {name} {values[name]!r} is not a number") from None
        if not math.isfinite(number):
            raise ParamsError(f"{source}: {name} is {number}")
        params[name] = number

    negative = [name for name in SCALARS if name != "vcm_v" and params[name] < 0]
    if negative:
        raise ParamsError(f"{source}: {', '.join(negative)} must not be negative")
    if params["fclk_hz"] <= 0:
        raise ParamsError(f"{source}: fclk_hz must be positive")
    return params


def read_params(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"{path}: {error.strerror}") from None
    return parse_params(text, str(path))


def format_params(params, comment=None):
    parse_params("\n".join(f"{name} {params[name]}" for name in params))
    lines = [f"# {line}" for line in (comment or "").splitlines()]
    width = max(len(name) for name in params)
    for name in required_keys(params["fit_order"]):
        value = params[name]
        text = value if isinstance(value, str) else (str(value) if isinstance(value, int) else f"{value:.9g}")
        lines.append(f"{name:<{width}}  {text}")
    return "\n".join(lines) + "\n"


def write_params(path, params, comment=None):
    Path(path).write_text(format_params(params, comment))


def fit(params, side):
    return [params[f"fit_{side}_{power}"] for power in range(params["fit_order"] + 1)]


def transitions(params, side, vin):
    offset = vin - params["vcm_v"]
    return sum(coefficient * offset ** power for power, coefficient in enumerate(fit(params, side)))
