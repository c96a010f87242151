"""Avt of a device pair."""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import spice

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "sizing" / "avt"

# The specification's corners: vdd in V, temperature in C.
CORNERS = {"tt": (1.2, 27.0), "ss": (1.08, 85.0), "ff": (1.32, -40.0)}

# The pair bench's current density: 10 uA in each 16 um wide device.
IREF_PER_UM = 10e-6 / 16.0

MAX_JOBS = 2
SWEEP_STEP_V = 2.5e-4
RUN_TIMEOUT_S = 300

# Sample N is one run with `.option seed=N` on the combined library's CORNER_mm section, as
# signoff draws it. m= multiplies an instance's current but not the kit's mismatch draw, so
# a pair with m > 1 reads one instance's sigma and its area leaves m out. Separate fingers
# draw one value each and count in the area.
FIGURE = "vos_mv"


class AvtError(RuntimeError):
    """A run that gave no usable figure, or inputs that cannot make one."""


def read_figure(text, name):
    """The number printed as 'name = number' exactly once in ngspice's output."""
    try:
        return spice.figure(text, name)
    except spice.SpiceError as error:
        raise AvtError(str(error)) from None


def sigma(values):
    """Sample standard deviation (n - 1), as signoff's statistic 'sigma'."""
    values = [float(v) for v in values]
    if len(values) < 2:
        raise AvtError(f"a sigma needs at least 2 samples, got {len(values)}")
    if not all(math.isfinite(v) for v in values):
        raise AvtError("a sample is not finite")
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def polarity(dev):
    if dev.startswith("nfet_"):
        return "n"
    if dev.startswith("pfet_"):
        return "p"
    raise AvtError(f"device '{dev}' is neither an nfet_ nor a pfet_ of the kit")


def pair_deck(dev, w, l, corner, seed, pdk_root, fingers=1, m=1):
    """One sample's deck: a pair of `fingers` instances of w x l each, m on every instance."""
    if corner not in CORNERS:
        raise AvtError(f"corner '{corner}' is not one of {sorted(CORNERS)}")
    if not (w > 0 and l > 0) or fingers < 1 or m < 1 or seed < 1:
        raise AvtError(f"bad size or seed: w={w} l={l} fingers={fingers} m={m} seed={seed}")
    vdd, temp = CORNERS[corner]
    iref = IREF_PER_UM * w * fingers * m
    rail = "0" if polarity(dev) == "n" else "vdd"
    mult = f" m={m}" if m > 1 else ""
    lines = [
        f"* avt: {dev} pair, {fingers} x W={w:g} L={l:g}{mult}, {corner}, sample {seed}",
        f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner}_mm",
        f".option seed={seed}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param iref={iref:.6g}",
        "Vdd vdd 0 {vdd}",
    ]
    for side in "ab":
        for finger in range(1, fingers + 1):
            lines.append(f"X{side}{finger} d{side} g {rail} {rail} sky130_fd_pr__{dev}"
                         f" W={w:g} L={l:g}{mult}")
        lines.append(f"Vd{side} d{side} 0 {{vdd/2}}")
        if rail == "0":
            lines.append(f"Ir{side} 0 d{side} {{iref}}")
        else:
            lines.append(f"Ir{side} d{side} 0 {{iref}}")
    if rail == "0":
        lines.append("Vsweep g 0 0")
    else:
        lines += ["Vsweep sweep 0 0", "Egate g vdd 0 sweep 1"]
    lines += [
        f".dc Vsweep 0 {{vdd}} {SWEEP_STEP_V:g}",
        ".meas dc vga find v(g) when i(vda)=0",
        ".meas dc vgb find v(g) when i(vdb)=0",
        f".meas dc {FIGURE} param='(vga - vgb) * 1000'",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sample(folder, deck):
    """Runs one deck in its own folder and returns its offset in mV."""
    try:
        log = spice.run(folder, deck, RUN_TIMEOUT_S)
    except spice.SpiceError as error:
        raise AvtError(str(error)) from None
    try:
        return read_figure(log, FIGURE)
    except AvtError as error:
        raise AvtError(f"{folder}: {error}") from None


def run_name(dev, w, l, corner, fingers, m):
    return f"{dev}_w{w:g}_l{l:g}_f{fingers}_m{m}_{corner}"


def avt(dev, w, l, samples=40, corner="tt", fingers=1, m=1, jobs=MAX_JOBS, runs=RUNS):
    """Seeds 1..samples, at most MAX_JOBS runs at a time; every sample must give a figure.
    Avt is sigma times the root of fingers x W x L, one instance's area without m."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise AvtError("PDK_ROOT is not set")
    if samples < 2:
        raise AvtError(f"a sigma needs at least 2 samples, got {samples}")
    if not 1 <= jobs <= MAX_JOBS:
        raise AvtError(f"jobs must be 1 to {MAX_JOBS}, got {jobs}")
    folder = Path(runs) / run_name(dev, w, l, corner, fingers, m)
    decks = {seed: pair_deck(dev, w, l, corner, seed, pdk_root, fingers, m)
             for seed in range(1, samples + 1)}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {seed: pool.submit(run_sample, folder / f"seed_{seed}", deck)
                   for seed, deck in decks.items()}
        values = [futures[seed].result() for seed in sorted(futures)]
    sigma_mv = sigma(values)
    area_um2 = fingers * w * l
    return {
        "dev": dev, "w_um": w, "l_um": l, "fingers": fingers, "m": m, "corner": corner,
        "samples": samples, "seeds": [1, samples], "vos_mv": values,
        "mean_mv": sum(values) / len(values), "sigma_mv": sigma_mv,
        "avt_mv_um": sigma_mv * math.sqrt(area_um2), "runs": str(folder),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.avt", description=__doc__.split("\n")[0])
    parser.add_argument("--dev", required=True, help="kit device, e.g. pfet_01v8_lvt")
    parser.add_argument("--w", type=float, required=True, help="finger width, um")
    parser.add_argument("--l", type=float, required=True, help="length, um")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--fingers", type=int, default=1, help="instances per device")
    parser.add_argument("--m", type=int, default=1, help="m= on every instance")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args(argv)
    try:
        result = avt(args.dev, args.w, args.l, args.samples, args.corner, args.fingers, args.m,
                     args.jobs)
    except AvtError as error:
        print(f"avt: {error}", file=sys.stderr)
        return 1
    print(f"runs = {result['runs']} (seeds 1..{result['samples']})")
    print(f"mean_mv = {result['mean_mv']:.6g}")
    print(f"sigma_mv = {result['sigma_mv']:.6g}")
    print(f"avt_mv_um = {result['avt_mv_um']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
