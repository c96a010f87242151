"""Monte Carlo offset report"""

import argparse
import math
import re
import sys
from pathlib import Path

from sizing import spice

ROOT = spice.ROOT
REPORT = ROOT / "doc" / "mc.md"
FIGURE = ROOT / "doc" / "mc_offset.png"
CI_SAMPLES = 40


class ReportError(RuntimeError):
    """Runs that give no report."""


def say(text):
    print(f"mc_report: {text}", file=sys.stderr, flush=True)


def offsets(folder, samples, corner="tt"):
    """vos_mv of the SAMPLES runs under FOLDER/spec/offset, by sample number; a run without
    exactly one number, or a sample asked for and not run, fails the report."""
    runs = Path(folder) / "spec" / "offset"
    found = {}
    for log in sorted(runs.glob(f"{corner}_sample_*/run.log")):
        number = int(re.search(r"_sample_(\d+)$", log.parent.name).group(1))
        try:
            found[number] = spice.figure(log.read_text(errors="replace"), "vos_mv")
        except spice.SpiceError as error:
            raise ReportError(f"{log}: {error}") from None
    if not found:
        raise ReportError(f"no sample runs under {runs}")
    return in_order(found, samples, runs)


def in_order(found, samples, runs, error=ReportError):
    """FOUND's values by sample number, which must be exactly 1 to SAMPLES; ERROR names what
    is missing or past the count under RUNS."""
    asked = set(range(1, samples + 1))
    missing = sorted(asked - set(found))
    if missing:
        raise error(f"{len(missing)} of the {samples} samples asked for have no run under {runs}: "
                    f"samples {missing[:10]}")
    extra = sorted(set(found) - asked)
    if extra:
        raise error(f"samples {extra[:10]} under {runs} are past the {samples} asked for")
    return [found[k] for k in sorted(found)]


def statistics(values):
    """Mean, sigma (n - 1) and abs(mean) + 3 sigma, in the values' unit."""
    if len(values) < 2:
        raise ReportError(f"a sigma needs at least 2 samples, got {len(values)}")
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise ReportError("a sample is not a finite number")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    return {"samples": len(values), "mean": mean, "sigma": sigma, "three_sigma": abs(mean) + 3 * sigma}


def histogram(values, path, title):
    """A histogram of VALUES to PATH, a PNG."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.hist(values, bins=30, color="0.4")
    axes.set_xlabel("input-referred offset, mV")
    axes.set_ylabel("samples")
    axes.set_title(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def report(values, run, limit_mv=3.0):
    whole = statistics(values)
    first = statistics(values[:CI_SAMPLES])
    rest = statistics(values[CI_SAMPLES:]) if len(values) > CI_SAMPLES + 1 else None
    rows = [("all samples", whole)] + [(f"samples 1 to {CI_SAMPLES}, as CI draws them", first)]
    if rest:
        rows.append((f"samples {CI_SAMPLES + 1} to {len(values)}", rest))
    table = ["| samples | count | mean, mV | sigma, mV | abs(mean) + 3 sigma, mV |", "|---|---|---|---|---|"]
    table += [f"| {name} | {s['samples']} | {s['mean']:.3f} | {s['sigma']:.3f} | {s['three_sigma']:.3f} |"
              for name, s in rows]
    verdict = "meets" if whole["sigma"] <= limit_mv else "misses"
    return "\n".join([
        "# Offset over mismatch",
        "",
        "`make mc` writes this page and its histogram with `sizing/mc_report.py`, and rewrites both "
        "on every run.",
        "",
        f"`dtcomp`'s input-referred offset at tt by the offset testbench's bisection, one fixed-seed "
        f"mismatch sample a run, on the schematic until the layout exists. Run {run}.",
        "",
        *table,
        "",
        f"The sigma of all {whole['samples']} samples {verdict} the specification's {limit_mv:g} mV. A sigma "
        f"from 40 samples carries about 11 % standard error, so the {CI_SAMPLES} samples that CI draws "
        "may read well away from the sigma of the whole run.",
        "",
        "![histogram of the offset](mc_offset.png)",
        ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the folder of signoff sim's runs")
    parser.add_argument("--run", required=True, help="the run's name and commit, for the report")
    parser.add_argument("--samples", type=int, required=True, help="the sample count the run was asked for")
    args = parser.parse_args(argv)
    try:
        values = offsets(args.folder, args.samples)
        text = report(values, args.run)
        histogram(values, FIGURE, f"dtcomp offset at tt, {len(values)} samples")
    except (ReportError, OSError) as error:
        say(str(error))
        return 1
    REPORT.write_text(text)
    say(f"wrote {REPORT} and {FIGURE} from {len(values)} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
