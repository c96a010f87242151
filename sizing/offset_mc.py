"""Schematic offset at any sizes"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from sizing import mc_report, spice
from sizing import sizes as sizing_sizes

ROOT = spice.ROOT
AGREE_LIMIT_MV = 0.5
POLL_S = 30
SKIPPED_TOP = {"build", ".git"}
SKIPPED_ANYWHERE = {"__pycache__", ".pytest_cache"}

# Variables that would point the copy's make, readers or netlister at files outside it
FOREIGN = ("MEGRO_SIZES", "MEGRO_BUILD", "BUDGET_BUILD", "NETLISTS", "MAKEFLAGS", "MFLAGS", "MAKELEVEL")

SCRATCH_NOTE = ("python3 -m sizing.offset_mc: a scratch copy of sizing/sizes.json for the study's front, "
                "with its sizes replaced; {check}, and the study record is the committed one")


class OffsetError(mc_report.ReportError):
    """An offset run that gives no figures."""


def say(text):
    print(f"offset_mc: {text}", file=sys.stderr, flush=True)


def scratch_sizes(sizes, committed):
    """The committed sizes file COMMITTED with SIZES in place of its own. Its check figures
    were measured at the committed sizes, so they go unless SIZES are those sizes."""
    if not isinstance(sizes, dict) or not sizes:
        raise OffsetError(f"the sizes are not an object of sizes but {sizes!r}")
    data = json.loads(json.dumps(committed))
    same = sizes == data["sizes"]
    data["sizes"] = dict(sizes)
    if not same:
        data["check"] = {}
    note = "the check figures are the committed ones" if same else "the check figures are dropped"
    data["generated_by"] = SCRATCH_NOTE.format(check=note)
    return data


def copy_tree(source, target):
    """The project's sources under SOURCE copied to TARGET, without the build, the history
    and Python's caches."""
    source, target = Path(source), Path(target)

    def skipped(folder, names):
        top = Path(folder).resolve() == source.resolve()
        return {name for name in names if name in SKIPPED_ANYWHERE or (top and name in SKIPPED_TOP)}

    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(source, target, symlinks=True, ignore=skipped)
    return target


def readings(runs, corner, samples):
    """[(vos_mv, agree_mv)] of the SAMPLES runs at CORNER under RUNS/spec/offset, in sample
    order. A run without both figures, a folder that is no sample, a sample asked for and not
    run, and one past the count all fail."""
    folder = Path(runs) / "spec" / "offset"
    found = {}
    for run in sorted(folder.glob(f"{corner}_sample_*")):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", run.name)
        if not match:
            raise OffsetError(f"{run} is not a sample's folder")
        number = int(match.group(1))
        log = run / "run.log"
        if not log.is_file():
            raise OffsetError(f"sample {number}: no run.log in {run}")
        text = log.read_text(errors="replace")
        try:
            vos, agree = spice.figure(text, "vos_mv"), spice.figure(text, "agree_mv")
        except spice.SpiceError as error:
            raise OffsetError(f"sample {number}: {error} ({log})") from None
        if agree < 0:
            raise OffsetError(f"sample {number}: agree_mv = {agree:g} is negative, not a difference's size ({log})")
        found[number] = (vos, agree)
    if not found:
        raise OffsetError(f"no sample runs at {corner} under {folder}")
    return mc_report.in_order(found, samples, folder, OffsetError)


def summary(pairs, samples, limit_mv=AGREE_LIMIT_MV):
    """The figures of PAIRS of (vos_mv, agree_mv), which must number SAMPLES."""
    if len(pairs) != samples:
        raise OffsetError(f"{len(pairs)} samples read, {samples} asked for")
    offsets = [vos for vos, _ in pairs]
    agreements = [agree for _, agree in pairs]
    try:
        whole = mc_report.statistics(offsets)
    except mc_report.ReportError as error:
        raise OffsetError(str(error)) from None
    return {"samples": whole["samples"], "mean_mv": whole["mean"], "sigma_mv": whole["sigma"],
            "agree_worst_mv": max(agreements), "agree_over": sum(1 for agree in agreements if agree > limit_mv),
            "vos_mv": offsets}


def environment():
    return {name: value for name, value in os.environ.items() if name not in FOREIGN}


def step(name, command, tree, log):
    """Run COMMAND in TREE with its output to LOG; a non-zero exit fails with the log's end."""
    say(f"{name}: {' '.join(command)}")
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=tree, env=environment(), stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = Path(log).read_text(errors="replace").strip().splitlines()[-5:]
        raise OffsetError(f"{name} exited {done.returncode} in {tree} (log {log}): " + " | ".join(tail))


def finished(runs, corner):
    logs = (Path(runs) / "spec" / "offset").glob(f"{corner}_sample_*/run.log")
    return sum(1 for log in logs if "agree_mv" in log.read_text(errors="replace"))


def simulate(tree, corner, samples, jobs, runs, log):
    """signoff sim of the offset bench in TREE, with a count of finished samples every POLL_S.
    signoff exits 1 where a row is missed, which is a figure and no failure, so 0 and 1 go on
    to the reading of every sample and anything else fails."""
    command = ["signoff", "sim", "signoff/dtcomp.toml", "offset", "--schematic", "--corner", corner,
               "--samples", str(samples), "-j", str(jobs), "--out", str(runs)]
    say(f"signoff sim: {' '.join(command)}")
    start = time.monotonic()
    with open(log, "w") as out:
        try:
            process = subprocess.Popen(command, cwd=tree, env=environment(), stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise OffsetError("signoff is not on PATH") from None
        while True:
            try:
                status = process.wait(timeout=POLL_S)
                break
            except subprocess.TimeoutExpired:
                say(f"{finished(runs, corner)} of {samples} samples at {corner} after {time.monotonic() - start:.0f} s")
    text = Path(log).read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("row "):
            say(line)
    if status not in (0, 1):
        tail = text.strip().splitlines()[-5:]
        raise OffsetError(f"signoff sim exited {status} (log {log}): " + " | ".join(tail))
    say(f"signoff sim exited {status} after {time.monotonic() - start:.0f} s")
    return status


def sigma(sizes, corner, samples, jobs, folder):
    """The offset figures of dtcomp's schematic at SIZES, from SAMPLES mismatch samples at
    CORNER run JOBS at a time, in a copy of the project under FOLDER."""
    folder = Path(folder).resolve()
    # a copy inside the sources would copy itself; build/ is left out of every copy
    build = ROOT / "build"
    if (folder == ROOT or ROOT in folder.parents) and not (folder == build or build in folder.parents):
        raise OffsetError(f"{folder} lies inside the project's sources at {ROOT}; give a scratch folder "
                          f"under {build} or outside the project")
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
        raise OffsetError(f"signoff draws a sigma from 2 samples or more, not {samples!r}")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise OffsetError(f"jobs must be a whole number of 1 or more, not {jobs!r}")
    start = time.monotonic()

    # copy the sources and write the sizes
    folder.mkdir(parents=True, exist_ok=True)
    tree = copy_tree(ROOT, folder / "tree")
    say(f"copied {ROOT} to {tree}")
    data = scratch_sizes(sizes, sizing_sizes.read(sizing_sizes.DEFAULT))
    (tree / "sizing" / "sizes.json").write_text(json.dumps(data, indent=1) + "\n")

    # check the sizes and netlist the schematics
    step("sizes check", ["python3", "-m", "sizing.sizes", "check"], tree, folder / "sizes_check.log")
    step("schematics", ["python3", "xschem/make_schematics.py"], tree, folder / "schematics.log")
    step("netlist", ["make", "netlist"], tree, folder / "netlist.log")

    # run the samples and read every one
    runs = folder / "runs"
    if runs.exists():
        shutil.rmtree(runs)
    simulate(tree, corner, samples, jobs, runs, folder / "sim.log")
    figures = summary(readings(runs, corner, samples), samples)
    say(f"{figures['samples']} samples at {corner}: mean {figures['mean_mv']:.3f} mV, sigma {figures['sigma_mv']:.3f} mV, "
        f"worst agreement {figures['agree_worst_mv']:.3g} mV, {figures['agree_over']} over {AGREE_LIMIT_MV} mV, "
        f"{time.monotonic() - start:.0f} s in all")
    (folder / "figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    return figures


def given_sizes(file):
    """The sizes of FILE: its "sizes" object where it has one, else the whole object."""
    try:
        data = json.loads(Path(file).read_text())
    except OSError as error:
        raise OffsetError(f"{file} cannot be read: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise OffsetError(f"{file} does not parse as JSON: {error}") from None
    if isinstance(data, dict) and isinstance(data.get("sizes"), dict):
        return data["sizes"]
    if not isinstance(data, dict):
        raise OffsetError(f"{file} does not hold a JSON object")
    return data


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.offset_mc",
                                     description="dtcomp's schematic offset over mismatch at the sizes of a file")
    parser.add_argument("--sizes", type=Path, required=True,
                        help="a sizes file in the form of sizing/sizes.json, or its sizes object alone")
    parser.add_argument("--corner", required=True, help="tt, ss or ff")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--jobs", type=int, required=True, help="ngspice runs at a time")
    parser.add_argument("--out", type=Path, required=True, help="the scratch folder of the copy and its runs")
    options = parser.parse_args(argv)
    try:
        figures = sigma(given_sizes(options.sizes), options.corner, options.samples, options.jobs, options.out)
    except (mc_report.ReportError, sizing_sizes.SizesError, spice.SpiceError, OSError) as error:
        say(str(error))
        return 1
    print(json.dumps(figures, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main())
