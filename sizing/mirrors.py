"""Limits of the mirror cells."""

import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import models, spice

ROOT = spice.ROOT
BENCH = ROOT / "benches" / "mirror.sp"
RESULT = ROOT / "build" / "sizing.json"
RUNS = spice.RUNS / "mirrors"

# The cells as blocks/megro.tcl draws them, and their names in the mirror bench. The study
# runs before make gds, so it cannot read the manifests; a test holds these equal to them.
MIRRORS = {
    "tailm": {"model": "pfet_01v8_lvt", "w": 1.0, "l": 0.35, "reference": 2, "output": 8,
              "iref": "irefp", "ratio": "kp", "figure": "ratio_p_pct",
              "sigma_row": "tailm_sigma", "ratio_row": "tailm_ratio"},
    "mirror_nlvt_2to6": {"model": "nfet_01v8_lvt", "w": 2.0, "l": 0.5, "reference": 4, "output": 12,
                         "iref": "irefn", "ratio": "kn", "figure": "ratio_n_pct",
                         "sigma_row": "mirror_n_sigma", "ratio_row": "mirror_n_ratio"},
}

CURRENT_DENSITY_A_PER_UM = 5e-6
CORNER = "tt"
SAMPLES = 40
STANDARD_ERRORS = 2
RATIO_SHARE = 0.1
SIGMA_STEP_PCT = 0.1
RATIO_STEP_PCT = 0.01
BIAS_CELL = "tailm"
BIAS_SIGMA_PCT = 5.0
GRID_UM = 0.005
CURRENT_TOLERANCE = 0.01


class MirrorError(spice.SpiceError):
    """Inputs or runs that give no mirror limit."""


def say(text):
    print(f"mirrors: {text}", file=sys.stderr, flush=True)


def positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise MirrorError(f"{name} = {value!r} is not a positive number")


# arithmetic

def sigma_pct(gm_id, avt_mv_um, area_reference_um2, area_output_um2):
    """Predicted sigma of I_out / I_ref in percent, from the devices' threshold mismatch."""
    positive(gm_id=gm_id, avt_mv_um=avt_mv_um, area_reference_um2=area_reference_um2,
             area_output_um2=area_output_um2)

    # The study's Avt is a pair's, sigma(Vth_A - Vth_B) = Avt / sqrt(W L) for two equal
    # devices, so one device of area A has Avt / sqrt(2 A).
    mismatch_v = 1e-3 * avt_mv_um / math.sqrt(2) * math.sqrt(1 / area_reference_um2 + 1 / area_output_um2)
    return 100 * gm_id * mismatch_v


def round_down(value, step):
    positive(value=value, step=step)
    digits = max(0, -math.floor(math.log10(step)))
    return round(math.floor(value / step + 1e-9) * step, digits)


def sigma_limit_pct(predicted_pct, samples=SAMPLES):
    """The prediction and two standard errors of a SAMPLES estimate, rounded down."""
    positive(predicted_pct=predicted_pct)
    factor = 1 + STANDARD_ERRORS * models.sample_error(samples)
    return round_down(predicted_pct * factor, SIGMA_STEP_PCT)


def ratio_limit_pct(sigma_limit):
    return round_down(RATIO_SHARE * sigma_limit, RATIO_STEP_PCT)


def width_for_sigma(w_um, predicted_pct, target_pct, grid_um=GRID_UM):
    """Finger width, rounded up onto the grid, that brings a prediction to TARGET_PCT at the
    same L, finger counts and current density; gm/Id then stays and sigma goes as 1/sqrt(W)."""
    positive(w_um=w_um, predicted_pct=predicted_pct, target_pct=target_pct, grid_um=grid_um)
    return round(math.ceil(w_um * (predicted_pct / target_pct) ** 2 / grid_um - 1e-9) * grid_um, 6)


def areas(mirror):
    return (mirror["reference"] * mirror["w"] * mirror["l"], mirror["output"] * mirror["w"] * mirror["l"])


def avt_of(avts, model, l):
    try:
        return avts[model][l]["avt_mv_um"]
    except KeyError:
        raise MirrorError(f"the device table has no Avt of {model} at L = {l:g} um") from None


# the bench's bias

def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not found:
        raise MirrorError(f"'{text}' is not a SPICE number")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6,
             "g": 1e9, "t": 1e12}[found.group(2)]
    return float(found.group(1)) * scale


def bench_parameters(path=BENCH):
    path = Path(path)
    if not path.is_file():
        raise MirrorError(f"no bench {path}")
    found = re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE | re.IGNORECASE)
    return {name.lower(): spice_number(value) for name, value in found}


def bias(cell, parameters):
    """The bench's reference current and ratio for CELL, checked against the cell's size."""
    mirror = MIRRORS[cell]
    for key in ("iref", "ratio"):
        if mirror[key] not in parameters:
            raise MirrorError(f"the mirror bench sets no {mirror[key]} for {cell}")
    iref = parameters[mirror["iref"]]
    expected = CURRENT_DENSITY_A_PER_UM * mirror["reference"] * mirror["w"]
    if not math.isclose(iref, expected, rel_tol=1e-9):
        raise MirrorError(f"the mirror bench biases {cell} at {iref:g} A, not {expected:g} A "
                          f"({CURRENT_DENSITY_A_PER_UM * 1e6:g} uA per um of its reference)")
    if not math.isclose(parameters[mirror["ratio"]], mirror["output"] / mirror["reference"], rel_tol=1e-9):
        raise MirrorError(f"the mirror bench takes {cell}'s ratio as {parameters[mirror['ratio']]:g}")
    return iref


# gm/Id of a reference finger

def schematic(cell):
    """The subcircuit megro::mirror writes for CELL, a line a finger."""
    mirror = MIRRORS[cell]
    model, _ = spice.device(mirror["model"])
    lines = [f".subckt {cell} DREF DOUT S B"]
    for letter, drain, count in (("R", "DREF", mirror["reference"]), ("O", "DOUT", mirror["output"])):
        for index in range(1, count + 1):
            lines.append(f"X{letter}{index} {drain} DREF S B {model} W={mirror['w']:g} L={mirror['l']:g}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def op_deck(cell, iref, corner=CORNER):
    model, polarity = spice.device(MIRRORS[cell]["model"])
    process, vdd, temp = spice.corner(corner)
    rail = "vdd" if polarity == "p" else "0"
    source = "Ir dref 0" if polarity == "p" else "Ir 0 dref"
    device = f"@m.xm.xr1.m{model}"
    return "\n".join([
        f"* mirrors: {cell}, one reference finger at the mirror bench's bias, {corner}",
        spice.library_line(process),
        f".temp {temp:g}",
        schematic(cell).rstrip("\n"),
        f"Vdd vdd 0 {vdd:g}",
        f"Xm dref dout {rail} {rail} {cell}",
        f"{source} {iref:.6g}",
        "Ehold hold 0 dref 0 1",
        "Vout dout hold 0",
        ".control",
        "op",
        f"let gm = {device}[gm]",
        f"let id = {device}[id]",
        'echo "gm_s = $&gm"',
        'echo "id_a = $&id"',
        ".endc",
        ".end",
    ]) + "\n"


def reference_finger(cell, iref, runs=RUNS, corner=CORNER):
    folder = Path(runs) / f"op_{cell}_{corner}"
    log = spice.run(folder, op_deck(cell, iref, corner))
    try:
        gm = spice.figure(log, "gm_s")
        current = abs(spice.figure(log, "id_a"))
    except spice.SpiceError as error:
        raise MirrorError(f"{folder}: {error}") from None
    share = iref / MIRRORS[cell]["reference"]
    if abs(current / share - 1) > CURRENT_TOLERANCE:
        raise MirrorError(f"{folder}: the reference finger carries {current:.4g} A, not {share:.4g} A")
    positive(gm=gm)
    return {"gm_s": gm, "id_a": current, "gm_id": gm / current, "runs": str(folder)}


# the limits

def limits(avts, jobs=2, runs=RUNS, bench=BENCH):
    """The mirrors entry of the study: prediction and limits of each cell, and the bias mirror."""
    if jobs < 1:
        raise MirrorError(f"jobs must be at least 1, got {jobs}")
    parameters = bench_parameters(bench)
    currents = {cell: bias(cell, parameters) for cell in MIRRORS}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {cell: pool.submit(reference_finger, cell, currents[cell], runs) for cell in MIRRORS}
        fingers = {cell: future.result() for cell, future in futures.items()}

    cells = {}
    for cell, mirror in MIRRORS.items():
        area_reference, area_output = areas(mirror)
        avt = avt_of(avts, mirror["model"], mirror["l"])
        predicted = sigma_pct(fingers[cell]["gm_id"], avt, area_reference, area_output)
        sigma_limit = sigma_limit_pct(predicted)
        cells[cell] = {
            "model": mirror["model"], "w": mirror["w"], "l": mirror["l"],
            "fingers_reference": mirror["reference"], "fingers_output": mirror["output"],
            "area_reference_um2": area_reference, "area_output_um2": area_output,
            "iref_a": currents[cell], "avt_mv_um": avt, **fingers[cell],
            "sigma_pct": predicted, "sigma_limit_pct": sigma_limit, "ratio_limit_pct": ratio_limit_pct(sigma_limit),
            "sigma_row": mirror["sigma_row"], "ratio_row": mirror["ratio_row"],
        }
        say(f"{cell}: gm/Id {fingers[cell]['gm_id']:.2f} /V, Avt {avt:.3f} mV um, "
            f"sigma {predicted:.2f} %, limits {sigma_limit:g} % and +-{cells[cell]['ratio_limit_pct']:g} %")

    base = cells[BIAS_CELL]
    w = width_for_sigma(base["w"], base["sigma_pct"], BIAS_SIGMA_PCT)
    scaled = {**MIRRORS[BIAS_CELL], "w": w}
    bias_mirror = {"cell": BIAS_CELL, "sigma_pct": BIAS_SIGMA_PCT, "w": w, "l": base["l"],
                   "iref_a": CURRENT_DENSITY_A_PER_UM * scaled["reference"] * w,
                   "sigma_at_w_pct": sigma_pct(base["gm_id"], base["avt_mv_um"], *areas(scaled))}
    say(f"{BIAS_CELL} at {BIAS_SIGMA_PCT:g} %: fingers of {w:g} x {base['l']:g} um")
    return {"corner": CORNER, "current_density_a_per_um": CURRENT_DENSITY_A_PER_UM, "samples": SAMPLES,
            "sample_error": models.sample_error(SAMPLES), "standard_errors": STANDARD_ERRORS,
            "ratio_share": RATIO_SHARE, "cells": cells, "bias_mirror": bias_mirror}


def avt_table(result):
    """The study's Avt table with its lengths as numbers."""
    try:
        table = result["devices"]["avt"]
    except (KeyError, TypeError):
        raise MirrorError("the study's result has no Avt table") from None
    return {model: {float(l): entry for l, entry in by_length.items()} for model, by_length in table.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.mirrors", description=__doc__.strip())
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--result", type=Path, default=RESULT, help="the study's result, for its Avt table")
    args = parser.parse_args(argv)
    try:
        if not args.result.is_file():
            raise MirrorError(f"no {args.result}: run `make sizing` first")
        entry = limits(avt_table(json.loads(args.result.read_text())), args.jobs)
    except (spice.SpiceError, models.ModelError, ValueError) as error:
        print(f"mirrors: {error}", file=sys.stderr)
        return 1
    for cell, figures in entry["cells"].items():
        print(f"{figures['sigma_row']} = {figures['sigma_limit_pct']:g}")
        print(f"{figures['ratio_row']} = {figures['ratio_limit_pct']:g}")
    print(f"bias_mirror_w_um = {entry['bias_mirror']['w']:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
