"""The sizing study's short form."""

import argparse
import sys
import time

from sizing import avt, core, models, spice, study
from sizing import sizes as sizing_sizes

RUNS = spice.RUNS / "check"


def say(text):
    print(f"sizing-check: {text}", file=sys.stderr, flush=True)


def run(data, jobs):
    """The short form's figures at the sizes of DATA: Vth at tt of the devices the core uses,
    the input device's Avt at its L from 40 fixed-seed samples, and one tran point at tt."""
    sizes = data["sizes"]
    input_device = data["pair_p"]["dev"]
    used = sorted({device for _, device in core.LENGTH_DEVICES})

    vths = study.thresholds(jobs, ("tt",), used, RUNS / "devices")
    avts = study.mismatch(jobs, {input_device: (sizes["in_l"],)}, RUNS / "avt")
    say("tran point at tt")
    tran = study.tran_point(sizes, "tt", RUNS / "tran_tt")
    return sizing_sizes.short_form(sizes, input_device, vths, avts, tran)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.check", description=__doc__.strip())
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--sizes", help="the sizes file (default: $MEGRO_SIZES, else sizing/sizes.json)")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        file = args.sizes or sizing_sizes.path()
        data = sizing_sizes.load(file)
        record = sizing_sizes.need(data, file, "check")
        say(f"{len(record)} figures recorded in {file}, {data['generated_by']}")
        measured = run(data, args.jobs)
        problems = sizing_sizes.compare(record, measured, file)
    except (spice.SpiceError, models.ModelError, avt.AvtError, sizing_sizes.SizesError) as error:
        print(f"sizing-check: {error}", file=sys.stderr)
        return 1

    # report every figure, then the misses
    for name, value in sorted(measured.items()):
        entry = record.get(name, {})
        print(f"{name} = {value:.6g} (recorded {entry.get('value', 'nothing')} +- {entry.get('tolerance', '-')})")
    seconds = time.monotonic() - started
    if problems:
        for line in problems:
            print(f"sizing-check: miss: {line}", file=sys.stderr)
        print(f"sizing-check: {len(problems)} of {len(record)} figures not reproduced in {seconds:.0f} s",
              file=sys.stderr)
        return 1
    say(f"all {len(record)} figures reproduced in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
