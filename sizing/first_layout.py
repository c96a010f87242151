"""First layout's calibration record."""

import argparse
import json
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import spice

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "sizing" / "first_layout.json"

CORNERS = ("tt", "ss", "ff")
NETLISTS = ("schematic", "extracted")
PERIODS = 9
MAX_JOBS = 3
RUN_TIMEOUT_S = 1800

# The tran testbench's figures: the split is required, the energies are kept where printed
SPLIT_FIGURES = ("delay_ns", "t_dv0_ns", "t_regen_ns")
ENERGY_FIGURES = ("energy_fj", "energy_conv_fj")
SIGNED_FIGURES = ("saving_pct",)
PERIOD_FIGURES = ("t_dv0_ns", "t_regen_ns", "delay_ns")

# The latch bench's figure of each library latch, and its scale on the study's widths
LATCHES = {"lat": ("tau_ps", 1), "lat_2x": ("tau_2x_ps", 2), "lat_4x": ("tau_4x_ps", 4),
           "lat_8x": ("tau_8x_ps", 8)}
LATCH_KEYS = ("scale", "xn_w", "xp_w") + CORNERS

TOP_KEYS = ("generated_by", "sizes", "split", "latch")
CORNER_KEYS = ("schematic", "extracted", "check_left_out", "wrong_periods", "periods")

# The per-period parts agree with the testbench's own maxima to its printed digits
AGREEMENT = 1e-3

WRONG_LINE = re.compile(r"^\s*(\d+)\s+wrong or undecided periods", re.MULTILINE)
WRONG_COUNT = re.compile(r"^(\s*)set\s+wrong\s*=.*$", re.MULTILINE)
WRONG_GATE = re.compile(r"^\s*if\s+wrong\s+eq\s+0\s*$", re.MULTILINE)


class FirstLayoutError(RuntimeError):
    """A run, a log or a record that gives no usable calibration figure."""


def say(text):
    print(f"first-layout: {text}", file=sys.stderr, flush=True)


# Read the logs

def read_tran(text, where="the log"):
    """The limited block's figures from a tran testbench log, and the count of wrong or
    undecided periods it reported. A log with wrong periods holds no figures."""
    found = WRONG_LINE.findall(text)
    printed = re.search(r"^\s*delay_ns\s*=", text, re.MULTILINE)
    if found:
        if printed or len(found) > 1:
            raise FirstLayoutError(f"{where}: figures and a count of wrong periods both printed")
        wrong = int(found[0])
        if wrong < 1:
            raise FirstLayoutError(f"{where}: a count of {wrong} wrong periods")
        return {}, wrong
    if not printed:
        raise FirstLayoutError(f"{where}: neither delay_ns nor a count of wrong periods printed")

    figures = {}
    try:
        for name in SPLIT_FIGURES:
            figures[name] = spice.figure(text, name)
        for name in ENERGY_FIGURES + SIGNED_FIGURES:
            if re.search(rf"^\s*{name}\s*=", text, re.MULTILINE):
                figures[name] = spice.figure(text, name)
    except spice.SpiceError as error:
        raise FirstLayoutError(f"{where}: {error}") from None
    for name, value in figures.items():
        if name not in SIGNED_FIGURES and value <= 0:
            raise FirstLayoutError(f"{where}: {name} = {value} is not positive")
    return figures, 0


def measured(text, name, where):
    values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(values) != PERIODS:
        raise FirstLayoutError(f"{where}: {name} measured {len(values)} times, not {PERIODS}")
    try:
        numbers = [float(value) for value in values]
    except ValueError:
        raise FirstLayoutError(f"{where}: a value of {name} is not a number") from None
    if not all(math.isfinite(number) for number in numbers):
        raise FirstLayoutError(f"{where}: a value of {name} is not finite")
    return numbers


def read_periods(text, figures, where="the log"):
    """Each period's split of the limited block, from the measures the testbench logs, checked
    against the slowest parts that it printed."""
    edges = measured(text, "edge", where)
    splits = measured(text, "split_lim", where)
    crossings = measured(text, "crossed_lim", where)
    decisions = measured(text, "decided_lim", where)

    # split each period, Vid positive in the first
    periods = []
    for index in range(PERIODS):
        edge, split, crossed = edges[index], splits[index], crossings[index]
        if not edge < split < crossed:
            raise FirstLayoutError(f"{where}: period {index + 1} has no split between its edge and "
                                   f"its decision")
        sign = 1 if index % 2 == 0 else -1
        periods.append({"vid_sign": sign, "decided_v": round(decisions[index] * sign, 6),
                        "t_dv0_ns": round((split - edge) * 1e9, 6),
                        "t_regen_ns": round((crossed - split) * 1e9, 6),
                        "delay_ns": round((crossed - edge) * 1e9, 6)})

    # compare the slowest parts with the printed figures
    for name in PERIOD_FIGURES:
        slowest = max(period[name] for period in periods)
        if abs(slowest - figures[name]) > AGREEMENT * figures[name]:
            raise FirstLayoutError(f"{where}: the slowest period's {name} is {slowest:g}, the "
                                   f"testbench printed {figures[name]:g}")
    return periods


def read_latch(text, where="the log"):
    """Each library latch's tau in ps from a latch bench log."""
    taus = {}
    for cell, (name, _) in LATCHES.items():
        try:
            taus[cell] = spice.figure(text, name)
        except spice.SpiceError as error:
            raise FirstLayoutError(f"{where}: {error}") from None
        if taus[cell] <= 0:
            raise FirstLayoutError(f"{where}: {name} = {taus[cell]} is not positive")
    return taus


def without_check(deck):
    """The tran deck with its count of wrong or undecided periods zeroed before every gate
    that reads it."""
    if len(WRONG_GATE.findall(deck)) != 1:
        raise FirstLayoutError("the deck has no single 'if wrong eq 0' gate")
    counts = WRONG_COUNT.findall(deck)
    if len(counts) != 1:
        raise FirstLayoutError(f"the deck sets the string 'wrong' {len(counts)} times, not once")
    return WRONG_COUNT.sub(lambda line: f"{line.group(1)}let wrong = 0\n{line.group(0)}", deck)


# Read the tree

def commit_of(tree):
    """The abbreviated commit that the tree's .git/HEAD names."""
    git = Path(tree) / ".git"
    try:
        head = (git / "HEAD").read_text().strip()
        if head.startswith("ref: "):
            ref = head[5:]
            file = git / ref
            if file.is_file():
                head = file.read_text().strip()
            else:
                packed = (git / "packed-refs").read_text()
                head = next(line.split()[0] for line in packed.splitlines()
                            if line.endswith(" " + ref))
    except (OSError, StopIteration):
        raise FirstLayoutError(f"{tree}: no commit in .git; give --commit") from None
    if not re.fullmatch(r"[0-9a-f]{40}", head):
        raise FirstLayoutError(f"{tree}: .git names '{head}', not a commit; give --commit")
    return head[:7]


def tree_sizes(tree):
    file = Path(tree) / "sizing" / "sizes.json"
    try:
        sizes = json.loads(file.read_text())["sizes"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FirstLayoutError(f"{file}: no sizes ({error})") from None
    if not isinstance(sizes, dict) or not sizes:
        raise FirstLayoutError(f"{file}: sizes is not an object")
    for key, value in sizes.items():
        if not positive(value):
            raise FirstLayoutError(f"{file}: sizes.{key} = {value!r} is not a positive number")
    return sizes


def latch_widths(tree, sizes):
    """Each library latch's scale and device widths (both fingers) from its manifest, which
    must be the study's xn_w and xp_w times the scale."""
    widths = {}
    for cell, (_, scale) in LATCHES.items():
        file = Path(tree) / "build" / "lib" / "mag" / f"{cell}.json"
        try:
            devices = json.loads(file.read_text())["devices"]
            xn_w = devices["N1"]["w"] * devices["N1"]["fingers"]
            xp_w = devices["P1"]["w"] * devices["P1"]["fingers"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise FirstLayoutError(f"{file}: no latch widths ({error})") from None
        for key, drawn in (("xn_w", xn_w), ("xp_w", xp_w)):
            if key not in sizes or abs(drawn - sizes[key] * scale) > 1e-6:
                raise FirstLayoutError(f"{file}: {cell} is drawn at {key} = {drawn:g} um, not "
                                       f"{scale} x the study's {sizes.get(key)}")
        widths[cell] = {"scale": scale, "xn_w": round(xn_w, 6), "xp_w": round(xp_w, 6)}
    return widths


# Run the benches

def signoff_sim(tree, config, bench, corner, netlist, out, at=()):
    """One signoff sim of BENCH at CORNER into OUT, with AT's parameters ("temp=-40"), and the
    run folder of its one deck."""
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    for value in at:
        command += ["--at", value]
    if netlist == "schematic":
        command.append("--schematic")
    try:
        done = subprocess.run(command, cwd=tree, capture_output=True, text=True,
                              timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise FirstLayoutError("signoff is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FirstLayoutError(f"{out}: signoff sim ran past {RUN_TIMEOUT_S} s") from None
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "sim.log").write_text(done.stdout + done.stderr)

    # A missed or unmeasured row exits 1, so the run's own log decides.
    if done.returncode not in (0, 1):
        raise FirstLayoutError(f"{out}: signoff sim exited {done.returncode}")
    return run_folder(out, bench, corner)


def run_folder(out, bench, corner):
    folders = sorted(path.parent for path in (Path(out) / "spec" / bench).glob("*/run.log")
                     if path.parent.name == corner or path.parent.name.startswith(f"{corner}_"))
    if len(folders) != 1:
        raise FirstLayoutError(f"{out}: {len(folders)} runs of {bench} at {corner}, not one")
    return folders[0]


def rerun_without_check(folder, spiceinit, destination, prepare=None):
    """Runs a copy of signoff's tran run FOLDER with the check of wrong periods left out, on
    signoff's own .spiceinit, after PREPARE has had the copy's folder; returns ngspice's output."""
    destination = Path(destination)
    if destination.exists():
        shutil.rmtree(destination)
    shutil.copytree(folder, destination)
    shutil.copy(spiceinit, destination / ".spiceinit")
    deck = destination / "run.sp"
    deck.write_text(without_check(deck.read_text()))
    if prepare is not None:
        prepare(destination)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=destination, capture_output=True,
                              text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError:
        raise FirstLayoutError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise FirstLayoutError(f"{destination}: ngspice ran past {RUN_TIMEOUT_S} s") from None
    log = done.stdout + done.stderr
    (destination / "run.log").write_text(log)
    if done.returncode != 0:
        raise FirstLayoutError(f"{destination}: ngspice exited {done.returncode}")
    return log


def tran(tree, runs, corner, netlist):
    name = f"tran_{corner}_{netlist}"
    out = Path(runs) / name
    say(f"{name}: signoff sim signoff/dtcomp.toml tran --corner {corner}"
        f"{' --schematic' if netlist == 'schematic' else ''}")
    started = time.monotonic()
    folder = signoff_sim(tree, "signoff/dtcomp.toml", "tran", corner, netlist, out)
    log = (folder / "run.log").read_text()
    figures, wrong = read_tran(log, folder / "run.log")

    # rerun an undecided layout without the check
    if wrong:
        if netlist == "schematic":
            raise FirstLayoutError(f"{folder}: the schematic left {wrong} periods wrong or undecided")
        rerun = Path(runs) / f"{name}_without_check"
        say(f"{name}: {wrong} wrong or undecided periods, no figure; rerunning in {rerun} "
            f"with the check left out")
        log = rerun_without_check(folder, out / "spice" / ".spiceinit", rerun)
        folder = rerun
        figures, left = read_tran(log, rerun / "run.log")
        if left:
            raise FirstLayoutError(f"{rerun}: the check is still in the deck")
    periods = read_periods(log, figures, folder / "run.log")
    slowest = {part: 1 + max(range(PERIODS), key=lambda index: periods[index][part])
               for part in PERIOD_FIGURES}
    say(f"{name}: delay {figures['delay_ns']:.4g} ns (period {slowest['delay_ns']}), "
        f"t_dv0 {figures['t_dv0_ns']:.4g} ns (period {slowest['t_dv0_ns']}), "
        f"t_regen {figures['t_regen_ns']:.4g} ns (period {slowest['t_regen_ns']}) "
        f"in {time.monotonic() - started:.0f} s")
    return corner, netlist, figures, wrong, periods


def latch(tree, runs, corner, netlist):
    name = f"latch_{corner}_{netlist}"
    say(f"{name}: signoff sim signoff/megro.toml latch --corner {corner}"
        f"{' --schematic' if netlist == 'schematic' else ''}")
    started = time.monotonic()
    folder = signoff_sim(tree, "signoff/megro.toml", "latch", corner, netlist, Path(runs) / name)
    taus = read_latch((folder / "run.log").read_text(), folder / "run.log")
    say(f"{name}: tau " + ", ".join(f"{cell} {tau:.4g} ps" for cell, tau in taus.items())
        + f" in {time.monotonic() - started:.0f} s")
    return corner, netlist, taus


def measure(tree, runs, jobs):
    """Every tran and latch run, the slow extracted ones first."""
    tasks = [(tran, corner, netlist) for netlist in ("extracted", "schematic") for corner in ("ss", "tt", "ff")]
    tasks += [(latch, corner, netlist) for netlist in NETLISTS for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(task, tree, runs, corner, netlist) for task, corner, netlist in tasks]
        results = [future.result() for future in futures]

    # gather the split of each corner
    split = {corner: {"schematic": None, "extracted": None, "check_left_out": False,
                      "wrong_periods": 0, "periods": {}} for corner in CORNERS}
    taus = {}
    for result in results:
        if len(result) == 5:
            corner, netlist, figures, wrong, periods = result
            split[corner][netlist] = figures
            split[corner]["periods"][netlist] = periods
            if wrong:
                split[corner]["check_left_out"] = True
                split[corner]["wrong_periods"] = wrong
        else:
            corner, netlist, found = result
            for cell, tau in found.items():
                taus.setdefault(cell, {}).setdefault(corner, {})[f"{netlist}_ps"] = tau
    for corner in CORNERS:
        split[corner]["periods"] = {netlist: split[corner]["periods"][netlist] for netlist in NETLISTS}
    return split, taus


def record(commit, split, taus, widths, sizes):
    latch_record = {}
    for cell in LATCHES:
        latch_record[cell] = dict(widths[cell])
        for corner in CORNERS:
            latch_record[cell][corner] = {f"{netlist}_ps": taus[cell][corner][f"{netlist}_ps"]
                                          for netlist in NETLISTS}
    return {"generated_by": f"python3 -m sizing.first_layout on commit {commit}",
            "sizes": sizes, "split": split, "latch": latch_record}


# Derate a schematic delay

def derate(data, corner, t_dv0_ns, t_regen_ns, cell="lat"):
    """A schematic delay's two parts derated by the first layout's ratios at CORNER: the part up
    to dV0 by its own, the regeneration by CELL's tau."""
    split = data["split"][corner]
    dv0_ratio = split["extracted"]["t_dv0_ns"] / split["schematic"]["t_dv0_ns"]
    tau = data["latch"][cell][corner]
    return t_dv0_ns * dv0_ratio + t_regen_ns * tau["extracted_ps"] / tau["schematic_ps"]


def summary(data):
    lines = ["corner  part        schematic  extracted  ratio"]
    for corner in CORNERS:
        split = data["split"][corner]
        for name in SPLIT_FIGURES:
            schematic, extracted = split["schematic"][name], split["extracted"][name]
            lines.append(f"{corner:6}  {name:10}  {schematic:9.4f}  {extracted:9.4f}  "
                         f"{extracted / schematic:5.3f}")
    lines.append("cell    corner  schematic  extracted  ratio")
    for cell in LATCHES:
        for corner in CORNERS:
            tau = data["latch"][cell][corner]
            lines.append(f"{cell:6}  {corner:6}  {tau['schematic_ps']:9.2f}  {tau['extracted_ps']:9.2f}  "
                         f"{tau['extracted_ps'] / tau['schematic_ps']:5.3f}")
    return "\n".join(lines)


# Load a record

def positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def exact(value, keys, file, where, optional=()):
    if not isinstance(value, dict):
        raise FirstLayoutError(f"{file}: {where} is not an object")
    missing = [key for key in keys if key not in value]
    unknown = [key for key in value if key not in keys and key not in optional]
    if missing:
        raise FirstLayoutError(f"{file}: {where}.{missing[0]} is missing")
    if unknown:
        raise FirstLayoutError(f"{file}: {where}.{unknown[0]} is not a key of the record")
    return value


def need_positive(value, file, where):
    if not positive(value):
        raise FirstLayoutError(f"{file}: {where} = {value!r} is not a positive finite number")


def check_figures(figures, file, where):
    exact(figures, SPLIT_FIGURES, file, where, ENERGY_FIGURES + SIGNED_FIGURES)
    for name, value in figures.items():
        if name in SIGNED_FIGURES:
            if not finite(value):
                raise FirstLayoutError(f"{file}: {where}.{name} = {value!r} is not a finite number")
        else:
            need_positive(value, file, f"{where}.{name}")


def check_periods(periods, file, where):
    if not isinstance(periods, list) or len(periods) != PERIODS:
        raise FirstLayoutError(f"{file}: {where} is not a list of {PERIODS} periods")
    for index, period in enumerate(periods):
        place = f"{where}[{index}]"
        exact(period, ("vid_sign", "decided_v") + PERIOD_FIGURES, file, place)
        if period["vid_sign"] not in (1, -1) or isinstance(period["vid_sign"], bool):
            raise FirstLayoutError(f"{file}: {place}.vid_sign = {period['vid_sign']!r} is not 1 or -1")
        if not finite(period["decided_v"]):
            raise FirstLayoutError(f"{file}: {place}.decided_v is not a finite number")
        for name in PERIOD_FIGURES:
            need_positive(period[name], file, f"{place}.{name}")


def check(data, file):
    exact(data, TOP_KEYS, file, "the record")
    if not isinstance(data["generated_by"], str) or not data["generated_by"].strip():
        raise FirstLayoutError(f"{file}: generated_by is not a text")
    if not isinstance(data["sizes"], dict) or not data["sizes"]:
        raise FirstLayoutError(f"{file}: sizes is not an object")
    for key, value in data["sizes"].items():
        need_positive(value, file, f"sizes.{key}")

    # split of each corner
    exact(data["split"], CORNERS, file, "split")
    for corner in CORNERS:
        where = f"split.{corner}"
        entry = exact(data["split"][corner], CORNER_KEYS, file, where)
        for netlist in NETLISTS:
            check_figures(entry[netlist], file, f"{where}.{netlist}")
        left_out, wrong = entry["check_left_out"], entry["wrong_periods"]
        if not isinstance(left_out, bool):
            raise FirstLayoutError(f"{file}: {where}.check_left_out is not true or false")
        if not isinstance(wrong, int) or isinstance(wrong, bool) or wrong < 0:
            raise FirstLayoutError(f"{file}: {where}.wrong_periods = {wrong!r} is not a count")
        if left_out != (wrong > 0):
            raise FirstLayoutError(f"{file}: {where}: check_left_out is {left_out} with "
                                   f"{wrong} wrong periods")
        exact(entry["periods"], NETLISTS, file, f"{where}.periods")
        for netlist in NETLISTS:
            check_periods(entry["periods"][netlist], file, f"{where}.periods.{netlist}")

    # tau of each latch
    exact(data["latch"], tuple(LATCHES), file, "latch")
    for cell, (_, scale) in LATCHES.items():
        where = f"latch.{cell}"
        entry = exact(data["latch"][cell], LATCH_KEYS, file, where)
        if entry["scale"] != scale or isinstance(entry["scale"], bool):
            raise FirstLayoutError(f"{file}: {where}.scale = {entry['scale']!r}, not {scale}")
        for key in ("xn_w", "xp_w"):
            need_positive(entry[key], file, f"{where}.{key}")
        for corner in CORNERS:
            tau = exact(entry[corner], tuple(f"{netlist}_ps" for netlist in NETLISTS), file,
                        f"{where}.{corner}")
            for key, value in tau.items():
                need_positive(value, file, f"{where}.{corner}.{key}")
    return data


def load(path=RECORD):
    """The calibration record at PATH, checked whole."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise FirstLayoutError(f"{path}: cannot be read ({error})") from None
    try:
        data = json.loads(text, parse_constant=lambda name: float("nan"))
    except ValueError as error:
        raise FirstLayoutError(f"{path}: does not parse ({error})") from None
    return check(data, path)


# Run from the command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.first_layout", description=__doc__.strip())
    parser.add_argument("tree", help="a built project tree of the first layout")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"runs at a time, 1 to {MAX_JOBS}")
    parser.add_argument("--commit", help="the tree's commit (default: from its .git)")
    parser.add_argument("--runs", help="folder of the runs (default: TREE/build/first_layout)")
    parser.add_argument("--out", default=str(RECORD), help="the record to write")
    args = parser.parse_args(argv)
    started = time.monotonic()
    tree = Path(args.tree).resolve()
    runs = Path(args.runs).resolve() if args.runs else tree / "build" / "first_layout"
    try:
        if not 1 <= args.jobs <= MAX_JOBS:
            raise FirstLayoutError(f"--jobs {args.jobs} is not 1 to {MAX_JOBS}")
        for part in ("signoff/dtcomp.toml", "signoff/megro.toml", "build/mag/dtcomp.mag",
                     "build/lib/mag/lat.mag", "build/xschem/tb_tran.spice"):
            if not (tree / part).is_file():
                raise FirstLayoutError(f"{tree}: no {part}; build the tree first")
        commit = args.commit or commit_of(tree)
        sizes = tree_sizes(tree)
        widths = latch_widths(tree, sizes)
        say(f"tree {tree} on commit {commit}, runs in {runs}, {args.jobs} at a time")

        split, taus = measure(tree, runs, args.jobs)
        data = check(record(commit, split, taus, widths, sizes), args.out)
        Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
        load(args.out)
    except FirstLayoutError as error:
        print(f"first-layout: {error}", file=sys.stderr)
        return 1
    print(summary(data))
    say(f"wrote {args.out} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
