"""The study's committed sizes."""

import json
import math
import os
from pathlib import Path

from sizing import core

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "sizing" / "sizes.json"

# Every size of dtcomp and dtcomp_conv, um, and the input pair's finger count
SIZE_KEYS = ("in_w", "in_l", "in_fingers", "tail_x", "tail_l", "lim_l", "rst_w", "rst_l",
             "lin_w", "lin_l", "xn_w", "xn_l", "xp_w", "xp_l", "lrst_w", "lrst_l",
             "inv_n_w", "inv_p_w", "inv_l", "clk_n_w", "clk_p_w")

# The layout choices of the library cell pair_p; its W and L are in_w and in_l
PAIR_P_KEYS = ("dev", "pattern", "dummies")


# Tolerance of each kind of the short form's figures: absolute in the figure's unit, or
# relative. The short form runs the study's own decks at fixed seeds, so on the same tools it
# reproduces every figure to the printed digits; the tolerance is room for another ngspice build.
TOLERANCES = {"vth": ("absolute", 0.002), "avt": ("relative", 0.02), "delay": ("relative", 0.01),
              "energy": ("relative", 0.01)}
TRAN_FIGURES = ("delay_ns", "delay_conv_ns", "energy_fj", "energy_conv_fj")


class SizesError(RuntimeError):
    """A sizes file that is missing, does not parse, or lacks a key."""


def path():
    """The sizes file: $MEGRO_SIZES where set, else sizing/sizes.json."""
    given = os.environ.get("MEGRO_SIZES", "")
    return Path(given) if given else DEFAULT


def need(data, file, *keys):
    """The value at KEYS in DATA, or an error that names FILE and the dotted key."""
    value = data
    for depth, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise SizesError(f"{file} has no key {'.'.join(keys[:depth + 1])}")
        value = value[key]
    return value


def number(data, file, *keys):
    value = need(data, file, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{file} gives {value!r} for {'.'.join(keys)}, not a number")
    return value


def load(file=None):
    """The sizes file, checked for every size and pair_p choice."""
    file = Path(file) if file else path()
    if not file.is_file():
        raise SizesError(f"no {file}: make sizing writes it")
    try:
        data = json.loads(file.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{file} does not parse as JSON: {error}") from None
    if not isinstance(data, dict):
        raise SizesError(f"{file} does not hold a JSON object")
    if not isinstance(need(data, file, "generated_by"), str):
        raise SizesError(f"{file}: generated_by is not a text")
    for key in SIZE_KEYS:
        value = number(data, file, "sizes", key)
        if not value > 0:
            raise SizesError(f"{file} gives {value!r} for sizes.{key}, not a positive size")
    if number(data, file, "sizes", "in_fingers") != int(data["sizes"]["in_fingers"]):
        raise SizesError(f"{file}: sizes.in_fingers is not a whole number")
    for key in PAIR_P_KEYS:
        need(data, file, "pair_p", key)
    return data


def pair_p(data):
    """pair_p's options: its choices with W and L from the sizes."""
    return dict(data["pair_p"], w=data["sizes"]["in_w"], l=data["sizes"]["in_l"])


def result(data, file=None):
    """The whole study's record, as make sizing made it."""
    record = need(data, file or path(), "study")
    return dict(record, sizes=data["sizes"], pair_p=pair_p(data))


def relative(value):
    """VALUE with the project's root taken out of every text, so that the committed record
    names run folders as build/..."""
    if isinstance(value, str):
        return value.replace(f"{ROOT}/", "")
    if isinstance(value, dict):
        return {key: relative(entry) for key, entry in value.items()}
    if isinstance(value, (list, tuple)):
        return [relative(entry) for entry in value]
    return value


def written(result, generated_by, check):
    """The committed form of a study's RESULT: the sizes once, the short form's figures, and
    the rest of the record."""
    record = relative({key: value for key, value in result.items() if key not in ("sizes", "pair_p")})
    sizes = {key: result["sizes"][key] for key in SIZE_KEYS}
    choices = {key: result["pair_p"][key] for key in PAIR_P_KEYS}
    if result["pair_p"]["w"] != sizes["in_w"] or result["pair_p"]["l"] != sizes["in_l"]:
        raise SizesError("the study's pair_p is not drawn at in_w and in_l")
    return {"generated_by": generated_by, "sizes": sizes, "pair_p": choices, "check": check,
            "study": record}


def write(data, file):
    Path(file).write_text(json.dumps(data, indent=1) + "\n")


def short_form(sizes, input_device, vths, avts, tran_tt):
    """{name: value} of the figures that make sizing-check reproduces: Vth at tt of every
    flavour and L of the core, the input device's Avt at its L, and the core's tran at tt."""
    found = {}
    try:
        for key, device in core.LENGTH_DEVICES:
            l = sizes[key]
            found[f"vth_{device}_l{l:g}_tt_v"] = vths[device]["tt"][l]["cc"]
        found[f"avt_{input_device}_l{sizes['in_l']:g}_mv_um"] = avts[input_device][sizes["in_l"]]["avt_mv_um"]
        for key in TRAN_FIGURES:
            found[f"tran_tt_{key}"] = tran_tt[key]
    except KeyError as missing:
        raise SizesError(f"the short form's run gave no figure for {missing}") from None
    return found


def kind(name):
    if name.startswith(("vth_", "avt_")):
        return name.split("_")[0]
    if name.startswith("tran_tt_delay"):
        return "delay"
    if name.startswith("tran_tt_energy"):
        return "energy"
    raise SizesError(f"figure {name} is of no kind the short form checks")


def recorded(figures):
    """FIGURES with their tolerances, as sizes.json records them."""
    out = {}
    for name, value in figures.items():
        how, amount = TOLERANCES[kind(name)]
        tolerance = amount if how == "absolute" else abs(value) * amount
        out[name] = {"value": value, "tolerance": float(f"{tolerance:.3g}")}
    return out


def compare(record, measured, file=None):
    """Lines naming each figure of MEASURED that misses RECORD's value by more than its
    tolerance, each recorded figure that the run did not give, and each figure the run gave
    that RECORD lacks. None means the run reproduced the record."""
    file = file or path()
    problems = []
    for name in sorted(set(record) | set(measured)):
        if name not in measured:
            problems.append(f"{name}: recorded in {file}, not in the run's output")
            continue
        if name not in record:
            problems.append(f"{name}: {measured[name]:.6g} from the run, not recorded in {file}")
            continue
        value = number(record, file, name, "value")
        tolerance = number(record, file, name, "tolerance")
        if not tolerance >= 0:
            raise SizesError(f"{file} gives a negative tolerance for {name}")
        if abs(measured[name] - value) > tolerance:
            problems.append(f"{name}: {measured[name]:.6g} against {value:.6g} +- {tolerance:.3g}")
    return problems
