"""The study's committed sizes."""

import argparse
import functools
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sizing import core, spice

ROOT = Path(__file__).resolve().parents[1]
DEFAULT = ROOT / "sizing" / "sizes.json"

# Every size of dtcomp and dtcomp_conv, um, and the input pair's finger count
SIZE_KEYS = ("in_w", "in_l", "in_fingers", "tail_x", "tail_l", "lim_l", "rst_w", "rst_l",
             "lin_w", "lin_l", "xn_w", "xn_l", "xp_w", "xp_l", "lrst_w", "lrst_l",
             "inv_n_w", "inv_p_w", "inv_l", "clk1_n_w", "clk1_p_w", "clk2_n_w", "clk2_p_w")

# The layout choices of the library cell pair_p; its W and L are in_w and in_l
PAIR_P_KEYS = ("dev", "pattern", "dummies")

# The file's top level, and the study's record under it
TOP_KEYS = ("generated_by", "sizes", "pair_p", "check", "study")
STUDY_KEYS = ("made_by", "commit", "seconds", "specification", "choices", "offset", "latch_sweep",
              "attempts", "unmet", "tail", "floor", "headroom_v", "eq7_pct", "mirrors", "corners",
              "devices", "front", "point")
INPUT_DEVICE = dict(core.LENGTH_DEVICES)["in_l"]

# Fingers that megro::block draws, as key, device, share of the size and part. The latch's
# halves of xn_w and xp_w are in core.WIDTH_DEVICES already, and the input pair folded into
# one row is held apart because its share is the pattern's row count.
LAYOUT_FINGERS = (
    ("tail_x", "pfet_01v8_lvt", 0.125, "the tail and limiters"),
    ("lin_w", "nfet_01v8_lvt", 0.25, "the latch inputs"),
)
INPUT_ROW = "the input pair folded into one row"
BYTE_ORDER_MARK = b"\xef\xbb\xbf"

# megro's own size limits, as its options apply them
BOUNDS_SCRIPT = """
namespace eval megro {}
source megro/rules.tcl
source megro/devices.tcl
puts "grid $::megro::rules::grid"
foreach name [dict keys $::megro::devices::table] {
    set entry [megro::devices::get sizes $name]
    puts [list $name [dict get $entry wmin] [dict get $entry wmax] [dict get $entry lmin] [dict get $entry lmax]]
}
"""


# Tolerance of each kind of the short form's figures: absolute in the figure's unit, or
# relative. The short form runs the study's own decks at fixed seeds, so on the same tools it
# reproduces every figure to the printed digits; the tolerance is room for another ngspice build.
TOLERANCES = {"vth": ("absolute", 0.002), "avt": ("relative", 0.02), "delay": ("relative", 0.01),
              "energy": ("relative", 0.01)}
TRAN_FIGURES = ("delay_ns", "delay_conv_ns", "energy_fj", "energy_conv_fj")
DEVICE_NAMES = "|".join(spice.DEVICES)
FIGURE_NAME = re.compile(rf"vth_({DEVICE_NAMES})_l[0-9.]+_tt_v|avt_({DEVICE_NAMES})_l[0-9.]+_mv_um"
                         rf"|tran_tt_({'|'.join(TRAN_FIGURES)})")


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


class Object(dict):
    """A JSON object that remembers the keys given more than once."""

    def __init__(self, pairs):
        super().__init__(pairs)
        seen = set()
        self.repeated = []
        for key, _ in pairs:
            if key in seen:
                self.repeated.append(key)
            seen.add(key)


def refuse_constant(name):
    raise ValueError(f"{name} is not a JSON number")


def read(file):
    """FILE as JSON, refused where it cannot be read, is not UTF-8 or begins with a byte-order
    mark, does not parse, repeats a key, or is not an object."""
    try:
        if not file.is_file():
            raise SizesError(f"no {file}: make sizing writes it")
        raw = file.read_bytes()
    except OSError as error:
        raise SizesError(f"{file} cannot be read: {error.strerror}") from None
    if raw.startswith(BYTE_ORDER_MARK):
        raise SizesError(f"{file} begins with a byte-order mark; write it as UTF-8 without one")
    try:
        data = json.loads(raw.decode("utf-8"), object_pairs_hook=Object, parse_constant=refuse_constant)
    except UnicodeDecodeError as error:
        raise SizesError(f"{file} is not UTF-8: {error.reason} at byte {error.start}") from None
    except (json.JSONDecodeError, ValueError) as error:
        raise SizesError(f"{file} does not parse as JSON: {error}") from None
    if not isinstance(data, dict):
        raise SizesError(f"{file} does not hold a JSON object but a {type(data).__name__}")
    repeated(data, file, [])
    return data


def repeated(value, file, keys):
    """Refuse a key given twice in any object under VALUE."""
    if isinstance(value, Object) and value.repeated:
        raise SizesError(f"{file} gives {'.'.join(keys + [value.repeated[0]])} twice")
    children = value.items() if isinstance(value, dict) else enumerate(value) if isinstance(value, list) else []
    for key, child in children:
        repeated(child, file, keys + [str(key)])


def exact_keys(data, file, expected, *keys):
    """Refuse a key of the object at KEYS that is not one of EXPECTED, and a missing one."""
    entry = need(data, file, *keys) if keys else data
    where = ".".join(keys)
    if not isinstance(entry, dict):
        raise SizesError(f"{file} gives {where} as a {type(entry).__name__}, not an object")
    for key in entry:
        if key not in expected:
            raise SizesError(f"{file} has an unknown key {'.'.join([*keys, key])}")
    for key in expected:
        need(data, file, *keys, key)


def count(data, file, *keys, least=1):
    value = need(data, file, *keys)
    if isinstance(value, bool) or not isinstance(value, int):
        raise SizesError(f"{file} gives {value!r} for {'.'.join(keys)}, not a whole number")
    if value < least:
        raise SizesError(f"{file} gives {value} for {'.'.join(keys)}, under the least {least}")
    return value


@functools.lru_cache(maxsize=1)
def device_bounds():
    """{device: (wmin, wmax, lmin, lmax)} and the grid, in um, as megro's options apply them."""
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        raise SizesError("tclsh is not on PATH, so megro's size limits cannot be read")
    done = subprocess.run([tclsh], input=BOUNDS_SCRIPT, cwd=ROOT, capture_output=True, text=True, timeout=60)
    lines = done.stdout.split("\n")
    if done.returncode != 0 or not lines[0].startswith("grid "):
        raise SizesError(f"megro's size limits did not read: {done.stderr.strip() or done.stdout.strip()}")
    grid = float(lines[0].split()[1])
    bounds = {}
    for line in filter(None, lines[1:]):
        name, *limits = line.split()
        bounds[name] = tuple(float(limit) for limit in limits)
    if set(bounds) != set(spice.DEVICES) or not all(len(limits) == 4 for limits in bounds.values()):
        raise SizesError(f"megro's size limits give {sorted(bounds)}, not {sorted(spice.DEVICES)}")
    return bounds, grid


def fault(value, device, least, most, grid):
    """Why VALUE cannot be drawn on DEVICE, or None."""
    steps = value / grid
    if abs(steps - round(steps)) > 1e-6:
        return f"off the {grid:g} um grid"
    if value < least - 1e-9:
        return f"under the least {least:g} um of {device}"
    if value > most + 1e-9:
        return f"over the greatest {most:g} um of {device}"
    return None


def drawn(data, file, key, device, share, least, most, grid):
    """Refuse a size whose drawn part is off the grid or outside LEAST .. MOST of DEVICE."""
    value = number(data, file, "sizes", key) * share
    what = f"sizes.{key} {data['sizes'][key]:g}" + (f" draws {value:g} um, which" if share != 1 else "")
    why = fault(value, device, least, most, grid)
    if why:
        raise SizesError(f"{file}: {what} is {why}")


def finger(data, file, key, device, share, part, bounds, grid):
    """Refuse a size whose fingers in PART of the block are not a legal width of DEVICE."""
    size = number(data, file, "sizes", key)
    value = size * share
    least, most, _, _ = bounds[device]
    why = fault(value, device, least, most, grid)
    if why:
        raise SizesError(f"{file}: sizes.{key} of {size:g} um gives fingers of {value:g} um for {part}, {why}")


def common_centroid(row):
    """True where A and B come equally often in ROW and at the same mean position."""
    places = {letter: [x for x, found in enumerate(row) if found == letter] for letter in "AB"}
    return len(places["A"]) == len(places["B"]) and sum(places["A"]) == sum(places["B"])


def check(data, file):
    """Refuse DATA, read from FILE, unless every key is known and given once, every size is a
    number on the grid within its device's limits, pair_p draws the fingers of the sizes, and
    megro::block can draw every finger of its parts."""
    exact_keys(data, file, TOP_KEYS)
    if not isinstance(data["generated_by"], str) or not data["generated_by"].strip():
        raise SizesError(f"{file}: generated_by is not a text")

    # sizes
    exact_keys(data, file, SIZE_KEYS, "sizes")
    for key in SIZE_KEYS:
        if key != "in_fingers" and not number(data, file, "sizes", key) > 0:
            raise SizesError(f"{file} gives {data['sizes'][key]!r} for sizes.{key}, not a positive size")
    fingers = count(data, file, "sizes", "in_fingers")
    bounds, grid = device_bounds()
    for key, device in core.LENGTH_DEVICES:
        _, _, least, most = bounds[device]
        drawn(data, file, key, device, 1, least, most, grid)
    for key, device, share in core.WIDTH_DEVICES:
        least, most, _, _ = bounds[device]
        drawn(data, file, key, device, share, least, most, grid)
    for key, device, share, part in LAYOUT_FINGERS:
        finger(data, file, key, device, share, part, bounds, grid)

    # pair_p
    exact_keys(data, file, PAIR_P_KEYS, "pair_p")
    if data["pair_p"]["dev"] != INPUT_DEVICE:
        raise SizesError(f"{file} gives {data['pair_p']['dev']!r} for pair_p.dev, but the core's input pair is "
                         f"{INPUT_DEVICE}")
    pattern = data["pair_p"]["pattern"]
    if not isinstance(pattern, str) or not re.fullmatch(r"[AB]+(/[AB]+)*", pattern):
        raise SizesError(f"{file} gives {pattern!r} for pair_p.pattern, not rows of A and B split by /")
    if 2 * pattern.count("A") != fingers or pattern.count("A") != pattern.count("B"):
        raise SizesError(f"{file}: pair_p.pattern {pattern} draws {2 * pattern.count('A')} and "
                         f"{2 * pattern.count('B')} fingers, but sizes.in_fingers is {fingers}")
    count(data, file, "pair_p", "dummies", least=0)

    # input pair of the block
    rows = pattern.split("/")
    if not common_centroid(rows[0]):
        raise SizesError(f"{file}: megro::block draws the first row {rows[0]} of pair_p.pattern {pattern} as its "
                         f"input pair, and that row is not common-centroid (A and B need equal counts and the "
                         f"same mean position)")
    finger(data, file, "in_w", INPUT_DEVICE, len(rows), INPUT_ROW, bounds, grid)

    # check and study
    if not isinstance(data["check"], dict):
        raise SizesError(f"{file} gives check as a {type(data['check']).__name__}, not an object")
    for name in data["check"]:
        if not FIGURE_NAME.fullmatch(name):
            raise SizesError(f"{file} has an unknown key check.{name}")
        exact_keys(data, file, ("value", "tolerance"), "check", name)
        number(data, file, "check", name, "value")
        if not number(data, file, "check", name, "tolerance") >= 0:
            raise SizesError(f"{file} gives a negative tolerance for check.{name}")
    exact_keys(data, file, STUDY_KEYS, "study")


def load(file=None):
    """The sizes file, after its whole check."""
    file = Path(file) if file else path()
    data = read(file)
    check(data, file)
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
    check(json.loads(json.dumps(data), object_pairs_hook=Object), file)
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a sizes file as every reader of it does.")
    parser.add_argument("command", choices=["check"])
    parser.add_argument("file", nargs="?", type=Path, help="the sizes file (default: $MEGRO_SIZES, else sizing/sizes.json)")
    options = parser.parse_args(argv)
    file = options.file or path()
    try:
        load(file)
    except SizesError as error:
        print(f"sizes: {error}", file=sys.stderr)
        return 1
    print(f"sizes: {file} passes its check")
    return 0


if __name__ == "__main__":
    sys.exit(main())
