"""The extracted dtcomp at the crossings of the specification's ranges."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import box, core, first_layout, spice

ROOT = spice.ROOT
RUNS = spice.RUNS / "crossings"
RECORD = ROOT / "sizing" / "crossings.json"
DOC = ROOT / "doc" / "study.md"
BEGIN = "<!-- tables written by python3 -m sizing.crossings: begin -->"
END = "<!-- tables written by python3 -m sizing.crossings: end -->"
CONFIG = "signoff/dtcomp.toml"
PERIODS = 9

# The specification's ranges, whose ends its ss and ff corners take, crossed with its processes
PROCESSES = tuple(spice.CORNERS)
SUPPLIES = tuple(sorted({spice.CORNERS[name][1] for name in ("ss", "ff")}))
TEMPERATURES = tuple(sorted({spice.CORNERS[name][2] for name in ("ss", "ff")}))


def case_name(process, vdd, temp):
    return f"{process}_{'cold' if temp < 0 else 'hot'}_{'1v08' if vdd < 1.2 else '1v32'}"


CASES = {case_name(p, v, t): (p, v, t) for p in PROCESSES for v in SUPPLIES for t in TEMPERATURES}
NOMINAL = {"tt": spice.CORNERS["tt"]}

# The tran testbench's own Vid, and the larger inputs that the late case is also run at
VID_MV = 1.0
LATE_CASE = "tt_cold_1v08"
LATE_VIDS_MV = (1.0, 5.0, 20.0, 50.0)

# The drawn devices whose thresholds set the supply floor and the pre-amp's headroom
THRESHOLD_CELLS = {"limiter": "dtcomp_limiters", "latch_input": "dtcomp_latch_inputs", "input": "dtcomp_input"}
VTH_CURRENT_A_PER_SQUARE = 100e-9

# Where each attempt is judged: the late case at two inputs and the specification's corners
ATTEMPT_POINTS = (("tt_cold_1v08", 1.0), ("tt_cold_1v08", 5.0), ("tt", 1.0), ("ss_hot_1v08", 1.0),
                  ("ff_cold_1v32", 1.0))

# A crossing this soon after CLK's edge is the last period's decision still standing: the
# clock inverters alone take longer to act
CARRIED_NS = 0.1

PERIOD_LINE = {"edge": "edge", "crossed": "crossed_lim", "decided": "decided_lim",
               "crossed_conv": "crossed_conv", "decided_conv": "decided_conv"}
FIGURES = ("energy_fj", "energy_conv_fj", "saving_pct", "o1_end_v", "o1_end_conv_v")


class CrossingError(RuntimeError):
    """A run, a log or an edit that gives no usable figure."""


def say(text):
    print(f"crossings: {text}", file=sys.stderr, flush=True)


def conditions(name):
    if name in CASES:
        return CASES[name]
    if name in NOMINAL:
        return NOMINAL[name]
    raise CrossingError(f"'{name}' is neither a crossing nor a corner of the specification")


# Read a tran log

def measured(text, name, where):
    """The PERIODS values of a measure that the testbench logs once a period. A period whose
    measure found nothing reads None."""
    found = []
    for line in text.splitlines():
        value = re.match(rf"^\s*{name}\s*=\s*(\S+)", line)
        failed = re.match(rf"^\s*meas\S*\s+tran\s+{name}\s.*failed", line, re.IGNORECASE)
        if value:
            try:
                number = float(value.group(1))
            except ValueError:
                raise CrossingError(f"{where}: {name} = {value.group(1)} is not a number") from None
            if not math.isfinite(number):
                raise CrossingError(f"{where}: {name} = {value.group(1)} is not finite")
            found.append(number)
        elif failed:
            found.append(None)
    if len(found) != PERIODS:
        raise CrossingError(f"{where}: {name} logged {len(found)} times, not {PERIODS}")
    return found


def read_periods(text, vdd, where="the log"):
    """Each period of both blocks: the delay from CLK's edge to the outputs VDD/2 apart, or None
    where they never get there, and whether the period had decided right by the testbench's
    sample, 0.1 ns before CLK falls. Vid is positive in the first period."""
    values = {key: measured(text, name, where) for key, name in PERIOD_LINE.items()}
    if None in values["edge"] or None in values["decided"] or None in values["decided_conv"]:
        raise CrossingError(f"{where}: a clock edge or a sampled decision is missing")
    periods = []
    for index in range(PERIODS):
        sign = 1 if index % 2 == 0 else -1
        period = {"vid_sign": sign}
        for block, crossed, decided in (("lim", "crossed", "decided"), ("conv", "crossed_conv", "decided_conv")):
            edge, cross = values["edge"][index], values[crossed][index]
            delay = None if cross is None else round((cross - edge) * 1e9, 4)
            if delay is not None and delay <= 0:
                raise CrossingError(f"{where}: period {index + 1} decides {delay} ns after its edge")
            carried = delay is not None and delay < CARRIED_NS
            period[block] = {"delay_ns": None if carried else delay, "carried": carried,
                             "in_time": values[decided][index] * sign >= vdd / 2}
        periods.append(period)
    return periods


def read_figures(text, where="the log"):
    """Energy, saving and the end level of O1, where the log prints them."""
    figures = {}
    for name in FIGURES:
        if re.search(rf"^\s*{name}\s*=", text, re.MULTILINE):
            try:
                figures[name] = spice.figure(text, name)
            except spice.SpiceError as error:
                raise CrossingError(f"{where}: {error}") from None
    return figures


def summary(periods, block):
    """Decided periods, and the least and greatest delay, of BLOCK's periods."""
    delays = [period[block]["delay_ns"] for period in periods]
    found = [delay for delay in delays if delay is not None]
    carried = sum(period[block]["carried"] for period in periods)
    return {"in_time": sum(period[block]["in_time"] for period in periods),
            "carried": carried, "never": len(delays) - len(found) - carried,
            "least_ns": min(found) if found else None,
            "greatest_ns": max(found) if found else None}


# Run the testbench

def simulate(name, vid_mv, out):
    """signoff sim of the tran testbench on the extracted block at NAME into OUT; the run folder
    and the corner's .spiceinit."""
    process, vdd, temp = conditions(name)
    at = (f"temp={temp:g}", f"vdd={vdd:g}", f"vid={vid_mv / 1000:g}")
    try:
        folder = first_layout.signoff_sim(ROOT, CONFIG, "tran", process, "extracted", out, at)
    except first_layout.FirstLayoutError as error:
        raise CrossingError(str(error)) from None
    return folder, Path(out) / "spice" / ".spiceinit"


def rerun(folder, spiceinit, destination, edit=None):
    """A copy of the tran run FOLDER without the testbench's check of wrong periods, its
    dtcomp and dtcomp_conv edited by EDIT; ngspice's output."""
    def prepare(copy):
        if edit is not None:
            cells = copy / "cells.spice"
            cells.write_text(edit_netlist(cells.read_text(), edit))

    try:
        return first_layout.rerun_without_check(folder, spiceinit, destination, prepare)
    except first_layout.FirstLayoutError as error:
        raise CrossingError(str(error)) from None


def point(name, vid_mv):
    """One case at one Vid: the bench's own verdict, each period of both blocks and the
    figures, rerun without the check where a period was late."""
    _, vdd, _ = conditions(name)
    tag = f"{name}_vid{vid_mv:g}"
    started = time.monotonic()
    folder, spiceinit = simulate(name, vid_mv, RUNS / tag)
    log = (folder / "run.log").read_text()
    wrong, printed = first_layout.WRONG_LINE.findall(log), re.search(r"^\s*delay_ns\s*=", log, re.MULTILINE)
    if bool(wrong) == bool(printed):
        raise CrossingError(f"{folder}: the testbench printed {'both' if wrong else 'neither'} figures "
                            f"and a count of wrong periods")
    if wrong:
        log = rerun(folder, spiceinit, RUNS / f"{tag}_without_check")
    periods = read_periods(log, vdd, folder)
    found = {"vid_mv": vid_mv, "bench_decided": not wrong, "periods": periods,
             "dtcomp": summary(periods, "lim"), "dtcomp_conv": summary(periods, "conv"),
             **read_figures(log, folder)}
    if not wrong:
        if found["dtcomp"]["in_time"] != PERIODS:
            raise CrossingError(f"{folder}: the testbench printed figures, yet a period was late")
        printed = spice.figure(log, "delay_ns")
        if abs(found["dtcomp"]["greatest_ns"] - printed) > 1e-3 * printed:
            raise CrossingError(f"{folder}: the slowest period takes {found['dtcomp']['greatest_ns']} ns, "
                                f"the testbench printed {printed} ns")
    say(f"{tag}: {found['dtcomp']['in_time']} of {PERIODS} periods in time, "
        f"{found['dtcomp']['least_ns']} to {found['dtcomp']['greatest_ns']} ns, in {time.monotonic() - started:.0f} s")
    return name, vid_mv, found, folder, spiceinit


# Thresholds of the drawn devices

def drawn_devices():
    """(model, finger W, L) of each device that the floor reads, from the block's manifests."""
    devices = {}
    for role, cell in THRESHOLD_CELLS.items():
        file = ROOT / "build" / "mag" / f"{cell}.json"
        try:
            device = json.loads(file.read_text())["devices"]["A"]
            devices[role] = (device["model"], float(device["w"]), float(device["l"]))
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CrossingError(f"{file}: no device A ({error}); run make gds BLOCK=dtcomp") from None
    return devices


def threshold_deck(process, vdd, temp, devices):
    """Constant-current thresholds, 100 nA a square at abs(Vds) = VDD/2, of each drawn finger."""
    lines = [f"* crossings: thresholds at {process}, {vdd:g} V, {temp:g} C", spice.library_line(process),
             f".temp {temp:g}", f"Vdd vdd 0 {vdd:g}", "Vgn gn 0 0", "Vgp vdd gp 0"]
    measures = []
    for role, (model, w, l) in devices.items():
        subckt, kind = spice.device(model)
        current = VTH_CURRENT_A_PER_SQUARE * w / l
        if kind == "n":
            lines += [f"X{role} d{role} gn 0 0 {subckt} W={w:g} L={l:g}", f"Vd{role} d{role} 0 {vdd / 2:g}"]
            measures.append(("n", f"meas dc vth_{role} find gate_n when i(Vd{role})=-{current:.6g}"))
        else:
            lines += [f"X{role} d{role} gp vdd vdd {subckt} W={w:g} L={l:g}", f"Vd{role} d{role} 0 {vdd / 2:g}"]
            measures.append(("p", f"meas dc vth_{role} find gate_p when i(Vd{role})={current:.6g}"))
    lines += [".control", "dc Vgn 0 1.8 1m", "let gate_n = v(gn)"]
    lines += [line for kind, line in measures if kind == "n"]
    lines += ["dc Vgp 0 1.8 1m", "let gate_p = v(vdd) - v(gp)"]
    lines += [line for kind, line in measures if kind == "p"]
    lines += ["echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def floor(thresholds, vdd):
    """The paper's supply floor abs(Vthp) + 1.5 Vthn of the limiter and the latch inputs, and the
    input pair's headroom VDD - Vcm - abs(Vthp,in) as evaluation starts, in V."""
    return {"floor_v": round(thresholds["limiter"] + 1.5 * thresholds["latch_input"], 4),
            "floor_margin_v": round(vdd - thresholds["limiter"] - 1.5 * thresholds["latch_input"], 4),
            "headroom_v": round(vdd - core.VCM - thresholds["input"], 4)}


def thresholds(name, devices):
    process, vdd, temp = conditions(name)
    log = spice.run(RUNS / "thresholds" / name, threshold_deck(process, vdd, temp, devices))
    found = {}
    for role in devices:
        value = spice.figure(log, f"vth_{role}")
        if not 0 < value < 1.8:
            raise CrossingError(f"{name}: the {role}'s threshold {value} V is outside 0 .. 1.8 V")
        found[role] = round(value, 4)
    return name, {"vth_v": found, **floor(found, vdd)}


# Attempts, as edits of the extracted netlists

def instance(line):
    """(name, drain, gate, source, body, model, {key: value}) of a kit device line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].startswith("X") or not words[5].startswith("sky130_fd_pr__"):
        return None
    try:
        values = dict(word.split("=", 1) for word in words[6:])
    except ValueError:
        raise CrossingError(f"'{line}' has a parameter without a value") from None
    return words[0], *words[1:5], words[5][len("sky130_fd_pr__"):], values


def written(parts, model, values):
    name, drain, gate, source, body = parts[:5]
    return " ".join([name, drain, gate, source, body, f"sky130_fd_pr__{model}"]
                    + [f"{key}={value}" for key, value in values.items()])


def on_lvt(parts):
    """A regular-Vt device on the lvt flavour at the same W, pfet_01v8_lvt at its least L."""
    model, values = parts[5], dict(parts[6])
    if model == "pfet_01v8":
        values["l"] = "0.35"
    return written(parts, f"{model}_lvt", values)


def scaled(parts, factor):
    """The same device FACTOR times as wide, its junctions with it."""
    values = dict(parts[6])
    for key in ("w", "ad", "as", "pd", "ps"):
        values[key] = f"{float(values[key]) * factor:.6g}"
    return written(parts, parts[5], values)


def split(parts, count):
    """The same device as COUNT fingers in parallel, each 1/COUNT as wide; the junctions are
    shared out, so the narrower fingers' longer perimeter is left out."""
    values = dict(parts[6])
    for key in ("w", "ad", "as", "pd", "ps"):
        values[key] = f"{float(values[key]) / count:.6g}"
    values["m"] = str(count)
    return written(parts, parts[5], values)


def is_inverter(parts):
    """The clock and output inverters: regular-Vt devices gated by CLK, by CLKB into CLKD, or
    by a latch node."""
    _, drain, gate, source, _, model, _ = parts
    if model not in ("nfet_01v8", "pfet_01v8"):
        return False
    return gate in ("CLK", "lp", "lm") or (gate == "clkb" and "clkd" in (drain, source))


def is_limiter(parts):
    return parts[5] == "pfet_01v8_lvt" and parts[2] in ("o1p", "o1m")


def is_tail(parts):
    return parts[5] == "pfet_01v8_lvt" and (parts[2] in ("o1p", "o1m") or (parts[2] == "clkb" and "cs" in parts[1:4:2]))


def is_input(parts):
    return parts[5] == "pfet_01v8_lvt" and parts[2] in ("INP", "INN")


def is_latch_input(parts):
    return parts[5] == "nfet_01v8_lvt" and parts[2] in ("o1p", "o1m") and parts[4] == "VSS"


# Each change: which devices, what becomes of them, and how many it must find in dtcomp
CHANGES = {
    "inverters_lvt": (is_inverter, on_lvt, 14),
    "limiters_1.5x": (is_limiter, lambda parts: scaled(parts, 1.5), 16),
    "tail_1.5x": (is_tail, lambda parts: scaled(parts, 1.5), 32),
    "input_fingers_5": (is_input, lambda parts: split(parts, 5), 16),
    "latch_input_fingers_3": (is_latch_input, lambda parts: split(parts, 3), 8),
}

ATTEMPTS = {
    "A1": {"about": "clock and output inverters on the lvt flavours, pfet_01v8_lvt at L = 0.35 um",
           "changes": ("inverters_lvt",)},
    "A2": {"about": "A1, and the limiters 1.5 times as wide",
           "changes": ("inverters_lvt", "limiters_1.5x")},
    "A3": {"about": "A1, the input pair in fingers of 2.816 um (the models' bin of 1 to 3 um), the latch "
                    "inputs in fingers of 0.5 um and the whole tail 1.5 times as wide",
           "changes": ("inverters_lvt", "input_fingers_5", "latch_input_fingers_3", "tail_1.5x")},
}


def edit_netlist(text, changes):
    """The extracted netlists with CHANGES made in dtcomp and in dtcomp_conv alike, each change
    checked against the count of devices that it must find in dtcomp."""
    lines, block, counts = [], None, {change: {} for change in changes}
    for line in text.split("\n"):
        if line.startswith(".subckt "):
            block = line.split()[1]
        elif line.startswith(".ends"):
            block = None
        parts = instance(line) if block in ("dtcomp", "dtcomp_conv") else None
        if parts is not None:
            for change in changes:
                if change not in CHANGES:
                    raise CrossingError(f"'{change}' is not a change of the attempts")
                chosen, make, _ = CHANGES[change]
                if chosen(parts):
                    line = make(parts)
                    counts[change][block] = counts[change].get(block, 0) + 1
                    parts = instance(line)
        lines.append(line)
    for change in changes:
        expected = CHANGES[change][2]
        if counts[change].get("dtcomp", 0) != expected:
            raise CrossingError(f"{change}: {counts[change].get('dtcomp', 0)} devices of dtcomp changed, "
                                f"not {expected}")
    return "\n".join(lines)


def attempt(name, base, vid_mv, label, changes):
    """ATTEMPT's changes made in BASE's run of NAME at VID_MV, rerun."""
    _, vdd, _ = conditions(name)
    folder, spiceinit = base
    destination = RUNS / "attempts" / f"{label}_{name}_vid{vid_mv:g}"
    log = rerun(folder, spiceinit, destination, changes)
    periods = read_periods(log, vdd, destination)
    found = {"dtcomp": summary(periods, "lim"), "dtcomp_conv": summary(periods, "conv"),
             **read_figures(log, destination)}
    say(f"{label} at {name}, {vid_mv:g} mV: {found['dtcomp']['in_time']} of {PERIODS} in time, "
        f"{found['dtcomp']['least_ns']} to {found['dtcomp']['greatest_ns']} ns")
    return label, name, vid_mv, found


# A1 drawn: the generator with the inverters' flavours changed, in a copy of megro

INVERTER_FLAVOURS = (
    ("clock1_n nfet_01v8 $clk1_n_w $inv_l clock1_p pfet_01v8 $clk1_p_w $inv_l",
     "clock1_n nfet_01v8_lvt $clk1_n_w $inv_l clock1_p pfet_01v8_lvt $clk1_p_w 0.35"),
    ("clock2_n nfet_01v8 $clk2_n_w $inv_l clock2_p pfet_01v8 $clk2_p_w $inv_l",
     "clock2_n nfet_01v8_lvt $clk2_n_w $inv_l clock2_p pfet_01v8_lvt $clk2_p_w 0.35"),
    ("output_n nfet_01v8 $inv_n_w $inv_l output_p pfet_01v8 $inv_p_w $inv_l",
     "output_n nfet_01v8_lvt $inv_n_w $inv_l output_p pfet_01v8_lvt $inv_p_w 0.35"),
)


def lvt_generator(text):
    """megro/block.tcl with the clock and output inverters on the lvt flavours."""
    for old, new in INVERTER_FLAVOURS:
        if text.count(old) != 1:
            raise CrossingError(f"megro/block.tcl does not hold '{old}' once")
        text = text.replace(old, new)
    return text


def draw(label, script, generator=None):
    """Run megro on SCRIPT in a copy of megro and the study's sizes under RUNS, with
    GENERATOR's edit of megro/block.tcl; the copy's build folder."""
    tree = RUNS / f"{label}_tree"
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(ROOT / "megro", tree / "megro")
    shutil.copytree(ROOT / "sizing", tree / "sizing", ignore=shutil.ignore_patterns("__pycache__"))
    if generator is not None:
        block = tree / "megro" / "block.tcl"
        block.write_text(generator(block.read_text()))
    (tree / "draw.tcl").write_text(script)
    env = {"TCLLIBPATH": str(tree / "megro"), "MEGRO_BUILD": str(tree / "build"),
           "MEGRO_SIZES": str(tree / "sizing" / "sizes.json"), "MEGRO_SCRIPT": str(tree / "draw.tcl")}
    say(f"{label} drawn in {tree}")
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                               f"{spice.pdk_root()}/sky130A/libs.tech/magic/sky130A.magicrc",
                               str(tree / "megro" / "run.tcl")],
                              cwd=tree, env={**os.environ, **env}, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=box.TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CrossingError(f"{label} could not be drawn: {error}") from None
    (tree / "magic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CrossingError(f"{label} could not be drawn; see {tree}/magic.log")
    return tree / "build"


def drawn_a1():
    """dtcomp.area_um2 of A1 as the generator draws it."""
    build = draw("a1", box.DRAW_SCRIPT, lvt_generator)
    try:
        width, height = box.measure(build / "gds" / "dtcomp.gds")
    except box.BoxError as error:
        raise CrossingError(str(error)) from None
    return round(width * height, 2)


# A3's input pair: 16 fingers a row, as today's one row, in as many rows as its width takes.
# megro bounds a cell's file, which stops the pair at four rows of such fingers, so the pair
# is drawn in one to three rows and its box carried on by the rows' pitch.
A3_FINGER_UM = 2.815
A3_PAIR_ROWS = 5
ROW_PATTERNS = ("ABBAABBA", "ABBAABBA/BAABBAAB", "ABBAABBA/BAABBAAB/ABBAABBA")


def pair_script(finger_um):
    return "".join(f"megro::pair a3_pair_{rows} -dev pfet_01v8_lvt -w {finger_um:g} -l 0.35 "
                   f"-pattern {pattern} -dummies 1\n"
                   for rows, pattern in enumerate(ROW_PATTERNS, 1))


def carried_on(boxes, rows):
    """Width and height of a pair of ROWS rows from the boxes of one, two and three rows: the
    width of two and three rows, which must agree, and the height carried on by the pitch of
    the last two, which must equal the pitch of the first two."""
    (_, h1), (w2, h2), (w3, h3) = boxes
    pitch = h3 - h2
    if abs(w2 - w3) > 1e-6:
        raise CrossingError(f"pairs of two and three rows are {w2} and {w3} um wide")
    if abs((h2 - h1) - pitch) > 1e-6 or pitch <= 0:
        raise CrossingError(f"rows stand {h2 - h1:g} and {pitch:g} um apart")
    return round(w3, 4), round(h3 + (rows - 3) * pitch, 4)


def drawn_a3_pair():
    """Width and height of A3's input pair in um, and those of today's."""
    build = draw("a3_pair", pair_script(A3_FINGER_UM))
    boxes = []
    for rows in range(1, len(ROW_PATTERNS) + 1):
        file = build / "mag" / f"a3_pair_{rows}.json"
        try:
            x0, y0, x1, y1 = json.loads(file.read_text())["box"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise CrossingError(f"{file}: no box ({error})") from None
        boxes.append((x1 - x0, y1 - y0))
    width, height = carried_on(boxes, A3_PAIR_ROWS)
    file = ROOT / "build" / "mag" / "dtcomp_input.json"
    try:
        x0, y0, x1, y1 = json.loads(file.read_text())["box"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CrossingError(f"{file}: no box ({error}); run make gds BLOCK=dtcomp") from None
    return {"rows": A3_PAIR_ROWS, "finger_um": A3_FINGER_UM, "width_um": width, "height_um": height,
            "today_width_um": round(x1 - x0, 4), "today_height_um": round(y1 - y0, 4)}


# The whole run

def measure(jobs):
    devices = drawn_devices()
    points = [(name, VID_MV) for name in CASES]
    points += [(LATE_CASE, vid) for vid in LATE_VIDS_MV if vid != VID_MV]
    points += [(name, VID_MV) for name in NOMINAL]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        floors = [pool.submit(thresholds, name, devices) for name in list(CASES) + list(NOMINAL)]
        runs = [pool.submit(point, name, vid) for name, vid in points]
        area = pool.submit(drawn_a1)
        pair = pool.submit(drawn_a3_pair)
        floors = dict(future.result() for future in floors)
        runs = [future.result() for future in runs]
        bases = {(name, vid): (folder, spiceinit) for name, vid, _, folder, spiceinit in runs}
        tried = [pool.submit(attempt, name, bases[(name, vid)], vid, label, spec["changes"])
                 for label, spec in ATTEMPTS.items() for name, vid in ATTEMPT_POINTS]
        tried = [future.result() for future in tried]
        a1_area = area.result()
        a3_pair = pair.result()

    cases = {}
    for name, vid, found, _, _ in runs:
        entry = cases.setdefault(name, {"conditions": dict(zip(("process", "vdd", "temp"), conditions(name))),
                                        **floors[name], "runs": {}})
        entry["runs"][f"{vid:g}"] = found
    attempts = {label: {**spec, "changes": list(spec["changes"]), "points": {}} for label, spec in ATTEMPTS.items()}
    for label, name, vid, found in tried:
        attempts[label]["points"][f"{name}@{vid:g}"] = found
    attempts["A1"]["area_um2"] = a1_area
    attempts["A3"]["input_pair"] = a3_pair
    return {"devices": {role: dict(zip(("model", "w", "l"), device)) for role, device in devices.items()},
            "cases": cases, "attempts": attempts}


# Tables for the study

def delays(entry):
    least, greatest = entry["least_ns"], entry["greatest_ns"]
    if least is None:
        return "no decision"
    text = f"{least:.2f}" if abs(greatest - least) < 0.005 else f"{least:.2f} to {greatest:.2f}"
    if entry["carried"]:
        text += f", {entry['carried']} carried over"
    return text + (f", {entry['never']} never" if entry["never"] else "")


def percent(found, name="saving_pct"):
    return f"{found[name]:.1f}" if name in found else ""


def conditions_text(name):
    process, vdd, temp = conditions(name)
    return f"{process}, {temp:g} C, {vdd:g} V"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows])


def area_text(spec):
    if "area_um2" in spec:
        return f"{spec['area_um2']:.2f}"
    if "input_pair" in spec:
        pair = spec["input_pair"]
        return (f"more than A1's; the input pair alone {pair['width_um']:.2f} x {pair['height_um']:.2f} um "
                f"in {pair['rows']} rows, against {pair['today_width_um']:.2f} x {pair['today_height_um']:.2f} um")
    return "more than A1's"


def tables(data):
    rows = []
    for name, entry in data["cases"].items():
        found = entry["runs"][f"{VID_MV:g}"]
        rows.append([conditions_text(name), f"{found['dtcomp']['in_time']} of {PERIODS}", delays(found["dtcomp"]),
                     f"{found['dtcomp_conv']['in_time']} of {PERIODS}", delays(found["dtcomp_conv"]),
                     f"{found['energy_fj']:.1f}" if "energy_fj" in found else "", percent(found),
                     f"{found['o1_end_v']:.3f}" if "o1_end_v" in found else "",
                     f"{conditions(name)[1] - entry['vth_v']['limiter']:.3f}",
                     f"{entry['floor_v']:.3f} ({entry['floor_margin_v']:+.3f})", f"{entry['headroom_v']:+.3f}"])
    parts = [f"The extracted blocks at Vid = {VID_MV:g} mV. A period is in time when its outputs stand VDD/2 apart "
             "the right way round 0.1 ns before CLK falls. A delay range counts apart the periods whose outputs "
             "never stand VDD/2 apart before the run ends, and those whose last decision still stands at CLK's "
             "edge (carried over):\n\n"
             + table(["case", "dtcomp in time", "dtcomp delay, ns", "dtcomp_conv in time", "dtcomp_conv delay, ns",
                      "energy, fJ", "saving, %", "O1 at the end, V", "VDD - abs(Vthp), V", "floor, V (margin)",
                      "headroom, V"], rows)]

    late = data["cases"][LATE_CASE]
    rows = [[f"{float(vid):g}", f"{found['dtcomp']['in_time']} of {PERIODS}", delays(found["dtcomp"]),
             f"{found['dtcomp_conv']['in_time']} of {PERIODS}", delays(found["dtcomp_conv"])]
            for vid, found in late["runs"].items()]
    parts.append(f"At {conditions_text(LATE_CASE)}, by Vid:\n\n"
                 + table(["Vid, mV", "dtcomp in time", "dtcomp delay, ns", "dtcomp_conv in time",
                          "dtcomp_conv delay, ns"], rows))

    rows = []
    for label, spec in data["attempts"].items():
        points = spec["points"]
        cold, cold5 = points[f"{LATE_CASE}@1"], points[f"{LATE_CASE}@5"]
        rows.append([label, spec["about"], f"{cold['dtcomp']['in_time']} of {PERIODS}, {delays(cold['dtcomp'])}",
                     f"{cold5['dtcomp']['in_time']} of {PERIODS}, {delays(cold5['dtcomp'])}",
                     delays(points["tt@1"]["dtcomp"]), percent(points["tt@1"]),
                     percent(points["ss_hot_1v08@1"]), percent(points["ff_cold_1v32@1"]),
                     area_text(spec)])
    parts.append("Attempts, each an edit of the extracted netlists of both blocks, rerun:\n\n"
                 + table(["attempt", "change", f"{conditions_text(LATE_CASE)}, 1 mV: in time, ns",
                          "the same, 5 mV", "tt delay, ns", "tt saving, %", "ss saving, %", "ff saving, %",
                          "area, um2"], rows))
    devices = ", ".join(f"{role.replace('_', ' ')} `{d['model']}` {d['w']:g} x {d['l']:g} um"
                        for role, d in data["devices"].items())
    parts.append(f"Thresholds of one drawn finger each: {devices}.")
    return "\n\n".join(parts)


def write_tables(data, path=DOC):
    text = Path(path).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise CrossingError(f"{path} has no single pair of the crossings' table markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    Path(path).write_text(head + BEGIN + "\n\n" + tables(data) + "\n\n" + END + tail)


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError("no commit to name in the record")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.crossings", description=__doc__.strip())
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time, one ngspice thread each")
    parser.add_argument("--tables", action="store_true",
                        help="rewrite the study's tables from the committed record, and run nothing")
    args = parser.parse_args(argv)
    try:
        if args.tables:
            try:
                data = json.loads(RECORD.read_text())
            except (OSError, ValueError) as error:
                raise CrossingError(f"{RECORD}: {error}") from None
            write_tables(data)
            say(f"rewrote the tables of {DOC.relative_to(ROOT)} from {RECORD.relative_to(ROOT)}")
            return 0
        if args.jobs < 1:
            raise CrossingError(f"--jobs {args.jobs} is below 1")
        started = time.monotonic()
        data = {"generated_by": f"python3 -m sizing.crossings on commit {commit()}", **measure(args.jobs)}
        RECORD.write_text(json.dumps(data, indent=1) + "\n")
        write_tables(data)
        say(f"wrote {RECORD.relative_to(ROOT)} and the tables of {DOC.relative_to(ROOT)} "
            f"in {time.monotonic() - started:.0f} s")
    except (CrossingError, spice.SpiceError) as error:
        say(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
