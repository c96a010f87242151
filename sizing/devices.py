"""Threshold voltages and Avt of the kit's MOS devices."""

import argparse
import json
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from sizing import avt, spice

# Constant-current threshold: |Id| = 100 nA per square at |Vds| = vdd/2.
VTH_CURRENT_A_PER_SQUARE = 100e-9
WIDTH_UM = 2.0
LENGTHS_UM = (0.35, 0.5, 0.75, 1.0)
LEAST_L_UM = 0.15
LEAST_L_OF = {"pfet_01v8_lvt": 0.35}
SWEEP_STEP_V = 1e-3
CURRENT_TOLERANCE = 0.02
JOBS = 2

# The gate sweeps to the devices' rated 1.8 V rather than to the corner's vdd: pfet_01v8
# at ss_cold needs more than its 1.08 V, and a threshold above vdd is a figure the study
# wants, not a failed run. The table marks those.
SWEEP_TOP_V = 1.8

# Avt at the lengths the design uses: the input pair's and the latch inputs' L, and 0.5 um
# for the flavours that take no matched pair in dtcomp.
AVT_LENGTHS_UM = {
    "pfet_01v8_lvt": (0.35,),
    "nfet_01v8_lvt": (0.5,),
    "nfet_01v8": (0.5,),
    "pfet_01v8": (0.5,),
    "pfet_01v8_hvt": (0.5,),
}
AVT_SAMPLES = 40
AVT_CORNER = "tt"

FOLDER = spice.RUNS / "devices"
TABLE = spice.RUNS / "devices.json"


def say(text):
    print(f"devices: {text}", file=sys.stderr, flush=True)


def lengths(dev):
    """The lengths of DEV in the table, um: its least L and the study's, once each."""
    spice.device(dev)
    return sorted({LEAST_L_OF.get(dev, LEAST_L_UM), *LENGTHS_UM})


def tag(l):
    return f"l{l:g}".replace(".", "p")


def target_current(l):
    return VTH_CURRENT_A_PER_SQUARE * WIDTH_UM / l


def vth_deck(dev, corner_name):
    """One run of DEV at a corner: every length on one swept gate, each with its own drain."""
    model, kind = spice.device(dev)
    process, vdd, temp = spice.corner(corner_name)
    rail = "0" if kind == "n" else "vdd"
    lines = [
        f"* devices: {dev} W={WIDTH_UM:g}, threshold at {corner_name}",
        spice.library_line(process),
        f".temp {temp:g}",
        f"Vdd vdd 0 {vdd:g}",
        "Vgate g 0 0" if kind == "n" else "Vgate vdd g 0",
    ]
    for index, l in enumerate(lengths(dev), 1):
        lines.append(f"X{index} d{index} g {rail} {rail} {model} W={WIDTH_UM:g} L={l:g}")
        lines.append(f"Vd{index} d{index} 0 {vdd / 2:g}")

    # ngspice counts a source's current from + through it to -: negative into an n drain.
    sign = -1 if kind == "n" else 1
    lines += [
        ".control",
        f"dc Vgate 0 {SWEEP_TOP_V:g} {SWEEP_STEP_V:g}",
        "let vgs = v(g)" if kind == "n" else "let vgs = v(vdd) - v(g)",
    ]
    for index, l in enumerate(lengths(dev), 1):
        lines.append(f"meas dc vth_cc_{tag(l)} find vgs when i(vd{index})={sign * target_current(l):.6g}")

    # A failed alter leaves the gate where it was and the op runs anyway; the drain
    # current printed with each op is what catches that.
    for index, l in enumerate(lengths(dev), 1):
        lines += [
            "setplot dc1",
            f"alter Vgate dc = $&vth_cc_{tag(l)}",
            "op",
            f"let vth_bsim_{tag(l)} = @m.x{index}.m{model}[vth]",
            f"let id_{tag(l)} = i(vd{index})",
            f"print vth_bsim_{tag(l)}",
            f"print id_{tag(l)}",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_vth(text, dev):
    """{l: {"cc": V, "bsim": V}} of one run's output, magnitudes."""
    spice.device(dev)
    table = {}
    for l in lengths(dev):
        cc = spice.figure(text, f"vth_cc_{tag(l)}")
        bsim = spice.figure(text, f"vth_bsim_{tag(l)}")
        current = abs(spice.figure(text, f"id_{tag(l)}"))
        if cc <= 0:
            raise spice.SpiceError(f"{dev} L={l:g}: constant-current vth {cc:g} V is not positive")
        # ngspice's BSIM4 gives vth in the n frame, positive for a PMOS as well.
        if bsim <= 0:
            raise spice.SpiceError(f"{dev} L={l:g}: BSIM vth {bsim:g} V is not positive")
        if abs(current / target_current(l) - 1) > CURRENT_TOLERANCE:
            raise spice.SpiceError(f"{dev} L={l:g}: {current:.4g} A at the found gate, "
                                   f"not {target_current(l):.4g} A")
        table[l] = {"cc": cc, "bsim": bsim}
    return table


def vth_run(dev, corner_name, runs=FOLDER):
    deck = vth_deck(dev, corner_name)
    folder = Path(runs) / f"{dev}_{corner_name}"
    log = spice.run(folder, deck)
    try:
        return read_vth(log, dev)
    except spice.SpiceError as error:
        raise spice.SpiceError(f"{folder}: {error}") from None


def vth_table(corners=tuple(spice.ALL_CORNERS), jobs=JOBS, devices=tuple(spice.DEVICES), runs=FOLDER):
    """{device: {corner: {l: {"cc": V, "bsim": V}}}}, one ngspice run per device and corner."""
    if jobs < 1:
        raise spice.SpiceError(f"jobs must be at least 1, got {jobs}")
    for dev in devices:
        spice.device(dev)
    for corner_name in corners:
        spice.corner(corner_name)

    pairs = [(dev, corner_name) for dev in devices for corner_name in corners]
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(vth_run, dev, corner_name, runs): (dev, corner_name)
                   for dev, corner_name in pairs}
        for done, future in enumerate(as_completed(futures), 1):
            dev, corner_name = futures[future]
            results[dev, corner_name] = future.result()
            say(f"vth {dev} {corner_name} ({done} of {len(pairs)})")
    return {dev: {corner_name: results[dev, corner_name] for corner_name in corners} for dev in devices}


def avt_table(jobs=JOBS, lengths=None, runs=avt.RUNS):
    """{device: {l: {"sigma_mv", "avt_mv_um", "samples"}}} at tt, W = 2 um, of every device
    and L in LENGTHS (default AVT_LENGTHS_UM)."""
    if jobs < 1:
        raise spice.SpiceError(f"jobs must be at least 1, got {jobs}")
    lengths = AVT_LENGTHS_UM if lengths is None else lengths

    # sizing.avt refuses more than its MAX_JOBS runs at a time, so several run side by side
    per_call = min(jobs, avt.MAX_JOBS)
    entries = [(dev, l) for dev, avt_lengths in lengths.items() for l in avt_lengths]
    with ThreadPoolExecutor(max_workers=max(1, jobs // per_call)) as pool:
        futures = {pool.submit(avt.avt, dev, WIDTH_UM, l, samples=AVT_SAMPLES, corner=AVT_CORNER,
                               jobs=per_call, runs=runs): (dev, l) for dev, l in entries}
        results = {}
        for done, future in enumerate(as_completed(futures), 1):
            dev, l = futures[future]
            results[dev, l] = future.result()
            say(f"avt {dev} L={l:g}, {AVT_SAMPLES} samples ({done} of {len(entries)})")
    table = {}
    for dev, l in entries:
        result = results[dev, l]
        table.setdefault(dev, {})[l] = {"sigma_mv": result["sigma_mv"], "avt_mv_um": result["avt_mv_um"],
                                        "samples": result["samples"]}
    return table


def vth_lines(table):
    lines = [f"vth, V: W = {WIDTH_UM:g} um, |Id| = {VTH_CURRENT_A_PER_SQUARE * 1e9:g} nA x W/L "
             f"at |Vds| = vdd/2 (cc), BSIM vth at that bias (bsim); * above the corner's vdd",
             f"{'device':<15} {'corner':<8} {'vdd':>5} {'L um':>5} {'cc':>8} {'bsim':>7} {'bsim-cc':>8}"]
    for dev, corners in table.items():
        for corner_name, by_length in corners.items():
            vdd = spice.corner(corner_name)[1]
            for l, entry in by_length.items():
                mark = "*" if entry["cc"] > vdd else " "
                lines.append(f"{dev:<15} {corner_name:<8} {vdd:>5g} {l:>5g} {entry['cc']:>7.4f}{mark} "
                             f"{entry['bsim']:>7.4f} {entry['bsim'] - entry['cc']:>+8.4f}")
    return lines


def avt_lines(table):
    lines = [f"avt: W = {WIDTH_UM:g} um, {AVT_CORNER}, {AVT_SAMPLES} samples",
             f"{'device':<15} {'L um':>5} {'sigma mV':>9} {'Avt mV um':>10}"]
    for dev, by_length in table.items():
        for l, entry in by_length.items():
            lines.append(f"{dev:<15} {l:>5g} {entry['sigma_mv']:>9.3f} {entry['avt_mv_um']:>10.3f}")
    return lines


def keyed_by_text(table):
    """The tables with their lengths as JSON keys ("0.15")."""
    if isinstance(table, dict):
        return {(f"{key:g}" if isinstance(key, float) else key): keyed_by_text(value)
                for key, value in table.items()}
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.devices", description=__doc__.strip())
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    parser.add_argument("--no-avt", action="store_true", help="the threshold table only")
    args = parser.parse_args(argv)

    # A failed run leaves no table of an older one behind.
    TABLE.unlink(missing_ok=True)
    start = time.monotonic()
    record = {"width_um": WIDTH_UM, "vth_current_a_per_square": VTH_CURRENT_A_PER_SQUARE,
              "corners": {name: {"process": process, "vdd": vdd, "temp": temp}
                          for name, (process, vdd, temp) in spice.ALL_CORNERS.items()}}
    try:
        vth = vth_table(jobs=args.jobs)
        print("\n".join(vth_lines(vth)), flush=True)
        record["vth"] = keyed_by_text(vth)
        if not args.no_avt:
            table = avt_table(jobs=args.jobs)
            print()
            print("\n".join(avt_lines(table)))
            record["avt"] = keyed_by_text(table)
    except (spice.SpiceError, avt.AvtError) as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1

    record["seconds"] = round(time.monotonic() - start, 1)
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text(json.dumps(record, indent=1) + "\n")
    print(f"\nseconds = {record['seconds']:g}")
    print(f"table = {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
