"""Energy by node of the comparator core."""

import argparse
import json
import sys
from pathlib import Path

from sizing import core, devices, models, report, spice, study
from sizing import sizes as sizing_sizes

RUNS = spice.RUNS / "energy"
RESULT = RUNS / "energy.json"
TERMINALS = ("d", "g", "s", "b")
CLOCK = "clk"
SUPPLY_NETS = ("vdd", *core.SUPPLIES)
LOADS = {"loadp": "outp", "loadn": "outn"}
PHASES = ("net", "eval", "reset")
SUM_LIMIT = 0.05
MODEL_AIM = 0.10
LIMITER = "pfet_01v8_lvt"
VID_MV = 1.0
PERIODS = 8

# Each account is one set of supply branches, split into the parts that its charge lands on.
# A part is a list of (branch, phase, sign), with the charge counted positive into the part.
# What the listed parts leave of the account's supply is its last part, named after the
# account. Parts marked True are those that eq. 5's C on O1 stands for.
ACCOUNTS = (
    ("pre-amp", ("m14_s", "m15_s"), (
        ("O1+, latch input gate (MIM)", (("mim_g", "eval", 1),), True),
        ("O1+, limiter gate (M15)", (("m15_g", "eval", 1),), True),
        ("O1+, reset drain (M6)", (("m6_d", "eval", 1),), True),
        ("O1-, latch input gate (MIP)", (("mip_g", "eval", 1),), True),
        ("O1-, limiter gate (M14)", (("m14_g", "eval", 1),), True),
        ("O1-, reset drain (M7)", (("m7_d", "eval", 1),), True),
        ("input pair to its n-well", (("m3_b", "eval", -1), ("m4_b", "eval", -1)), True),
        ("input pair to its gates", (("m3_g", "eval", -1), ("m4_g", "eval", -1)), True),
        ("CS from M5 and T in reset", (("m5_d", "reset", -1),), False),
    ), "pre-amp, rest"),
    ("clock", ("ck1p_s",), (
        ("CLKB, M5 gate", (("m5_g", "reset", 1),), False),
        ("CLKB, O1 reset gates", (("m6_g", "reset", 1), ("m7_g", "reset", 1)), False),
        ("CLKB, second clock inverter's gates", (("ck2n_g", "reset", 1), ("ck2p_g", "reset", 1)), False),
    ), "CLKB, first clock inverter"),
    ("clock", ("ck2p_s",), (
        ("CLKD, latch reset gates", (("mrp_g", "eval", 1), ("mrm_g", "eval", 1)), False),
    ), "CLKD, second clock inverter"),
    ("clock", ("ck1n_g", "ck1p_g"), (), "CLK pin, first clock inverter's gates"),
    ("latch", ("mrp_s", "mrm_s", "mxpp_s", "mxpm_s"), (
        ("LP, LM through the latch resets", (("mrp_s", "net", 1), ("mrm_s", "net", 1)), False),
    ), "LP, LM through the cross-coupled PMOS"),
    ("outputs", ("opp_s", "omp_s"), (
        ("OUTP, OUTN loads", (("loadp", "eval", 1), ("loadn", "eval", 1)), False),
    ), "output inverters"),
    ("wells", "vdd", (), "n-wells, net"),
)


def say(text):
    print(f"energy: {text}", file=sys.stderr, flush=True)


# deck

def flattened(sizes):
    """The limited core's lines at the top level with each device terminal on a node of its
    own, and {branch: net}: one branch per terminal of each device, shared by its fingers."""
    lines, branches = [], {}
    for line in core.subcircuit("core", sizes, "limited")[1:-1]:
        if not line.startswith("X"):
            lines.append(line)
            continue
        words = line.split()
        device = words[0][1:].rsplit("_", 1)[0]
        nodes = []
        for terminal, net in zip(TERMINALS, words[1:5]):
            branch = f"{device}_{terminal}"
            if branches.setdefault(branch, net) != net:
                raise spice.SpiceError(f"the fingers of {device} put its {terminal} on {branches[branch]} "
                                       f"and {net}")
            nodes.append(branch)
        lines.append(" ".join([words[0], *nodes, *words[5:]]))
    return lines, branches


def supplied(branches):
    """The branches tied to a supply or to the clock source."""
    return [branch for branch, net in branches.items() if net in SUPPLY_NETS or net == CLOCK]


def measures(currents, clocked, vdd, periods, period=core.PERIOD_NS):
    """Control lines that print each branch's charge over PERIODS whole periods after the
    first, in all, with the clock high and with it low, and the energy of each branch on the
    clock source."""
    start, stop = period, (periods + 1) * period
    window = f"from={start:g}n to={stop:g}n"
    lines = [f"let in_eval = v({CLOCK}) gt {vdd / 2:g}", "let in_reset = 1 - in_eval"]
    for branch in currents:
        current = f"i(V{branch})"
        lines += [f"let e_{branch} = {current} * in_eval", f"let r_{branch} = {current} * in_reset",
                  f"meas tran q_{branch}_net integ {current} {window}",
                  f"meas tran q_{branch}_eval integ e_{branch} {window}",
                  f"meas tran q_{branch}_reset integ r_{branch} {window}"]
    for branch in clocked:
        lines += [f"let w_{branch} = v({CLOCK}) * i(V{branch})",
                  f"meas tran w_{branch}_net integ w_{branch} {window}"]
    return lines


def deck(sizes, corner, vid_mv=VID_MV, periods=PERIODS):
    """The limited core on the tran deck's supplies, clock, inputs and loads, each branch in
    series with a 0 V source.

    The conventional block of the tran deck is left out. It shares no branch with the limited
    one, whose figures are the same without it."""
    _, vdd, _ = spice.corner(corner)
    period = core.PERIOD_NS
    edge = core.EDGE_PS / 1000
    lines, branches = flattened(sizes)
    title = f"core energy by branch, {corner}, vid {vid_mv:g} mV alternating, {periods} periods"
    text = core.head(corner, title)
    text += lines
    text += [f"V{branch} {net} {branch} 0" for branch, net in branches.items()]

    # supplies and clock
    pulse = f"pulse(0 {vdd} {period / 2:g}n {edge:g}n {edge:g}n {period / 2 - edge:g}n {period:g}n)"
    text += ["Vss vss 0 0", f"Vdd vdd 0 {vdd}", *[f"Va{part} vdd {part} 0" for part in core.SUPPLIES],
             f"Vclk {CLOCK} 0 {pulse}"]

    # inputs: Vid steps at the start of each reset
    points = []
    for k, sign in enumerate(core.vid_signs(periods + 1)):
        start = k * period
        points += [f"{start if k == 0 else start + 0.01:g}n {sign * vid_mv / 2000:.6g}",
                   f"{start + period:g}n {sign * vid_mv / 2000:.6g}"]
    text += [f"Vhalf half 0 pwl({' '.join(points)})",
             f"Binp inp 0 V={core.VCM}+v(half)", f"Binn inn 0 V={core.VCM}-v(half)"]

    # loads
    for load, net in LOADS.items():
        text += [f"V{load} {net} {load} 0", f"C{load} {load} 0 {core.LOAD_F:g}"]

    clocked = [branch for branch, net in branches.items() if net == CLOCK]
    text += [f".tran 5p {(periods + 1) * period:g}n", ".control", "run",
             *measures([*branches, *LOADS], clocked, vdd, periods),
             "echo done = 1", ".endc", ".end"]
    return "\n".join(text) + "\n"


# reading

def read(log, currents, clocked, periods):
    """{branch: {phase: C per comparison}}, and {branch: J per comparison} of the clocked
    branches. A branch whose figure is missing or not a number fails."""
    charges = {branch: {phase: spice.figure(log, f"q_{branch}_{phase}") / periods for phase in PHASES}
               for branch in currents}
    energies = {branch: spice.figure(log, f"w_{branch}_net") / periods for branch in clocked}
    return charges, energies


# accounts

def account_supply(supply, branches):
    """The branches of an account's supply: a list, or every branch on one net."""
    if isinstance(supply, str):
        return [branch for branch, net in branches.items() if net == supply]
    return list(supply)


def check_accounts(branches):
    """Every branch on a supply or the clock belongs to exactly one account."""
    owner = {}
    for _, supply, _, rest in ACCOUNTS:
        for branch in account_supply(supply, branches):
            if branch not in branches:
                raise spice.SpiceError(f"account '{rest}' names {branch}, which the core does not have")
            if branch in owner:
                raise spice.SpiceError(f"{branch} is in both '{owner[branch]}' and '{rest}'")
            owner[branch] = rest
    loose = [branch for branch in supplied(branches) if branch not in owner]
    if loose:
        raise spice.SpiceError(f"branch {loose[0]} on {branches[loose[0]]} is in no account")


def split(charges, energies, branches, vdd):
    """The parts of every account in fJ per comparison, as dicts of group, part, fj and
    whether eq. 5 stands for it, and the sum of every supply branch."""
    check_accounts(branches)

    def charge(branch, phase):
        if branch not in charges:
            raise spice.SpiceError(f"no figure of branch {branch}")
        return charges[branch][phase]

    def supply_fj(branch):
        if branches[branch] == CLOCK:
            if branch not in energies:
                raise spice.SpiceError(f"no energy of branch {branch} on the clock")
            return energies[branch] * 1e15
        return charge(branch, "net") * vdd * 1e15

    parts, total = [], 0.0
    for group, supply, listed, rest in ACCOUNTS:
        drawn = sum(supply_fj(branch) for branch in account_supply(supply, branches))
        total += drawn
        for name, terms, modelled in listed:
            fj = sum(sign * charge(branch, phase) for branch, phase, sign in terms) * vdd * 1e15
            parts.append({"group": group, "part": name, "fj": fj, "eq5": modelled})
            drawn -= fj
        parts.append({"group": group, "part": rest, "fj": drawn, "eq5": False})
    if not total > 0:
        raise spice.SpiceError(f"the supply branches sum to {total} fJ, which is not positive")
    for part in parts:
        part["pct"] = 100 * part["fj"] / total
    return parts, total


def largest(parts):
    """The part that takes the most energy."""
    if not parts:
        raise spice.SpiceError("no part to pick from")
    return max(parts, key=lambda part: part["fj"])


def check_sum(total_fj, bench_fj, limit=SUM_LIMIT):
    """The sum over branches against the bench's energy. A miss past LIMIT fails."""
    if not bench_fj > 0:
        raise spice.SpiceError(f"the bench's energy {bench_fj} fJ is not positive")
    ratio = total_fj / bench_fj
    if abs(ratio - 1) > limit:
        raise spice.SpiceError(f"the branches sum to {total_fj:.1f} fJ against the bench's {bench_fj:.1f} fJ, "
                               f"{100 * (ratio - 1):+.1f} %, past {100 * limit:g} %")
    return ratio


def extended(parts, eq5_fj, bench_fj, aim=MODEL_AIM):
    """Eq. 5 with every part it does not stand for added, against the bench."""
    modelled = sum(part["fj"] for part in parts if part["eq5"])
    left_out = sum(part["fj"] for part in parts if not part["eq5"])
    if not (modelled > 0 and bench_fj > 0):
        raise spice.SpiceError(f"eq. 5 cannot be held against {modelled} fJ of its parts and a bench of "
                               f"{bench_fj} fJ")
    value = eq5_fj + left_out
    ratio = value / bench_fj
    return {"eq5_fj": eq5_fj, "modelled_fj": modelled, "eq5_over_modelled": eq5_fj / modelled,
            "left_out_fj": left_out, "extended_fj": value, "extended_over_bench": ratio,
            "within_aim": abs(ratio - 1) <= aim}


# runs

def eq5_row(sizes, corner, curve, tran, vths):
    """The study's energy row at one corner from its own C(v), tran and |Vthp|."""
    try:
        vthp = vths[sizes["lim_l"]]
    except KeyError:
        raise spice.SpiceError(f"the threshold run gives no {LIMITER} at L = {sizes['lim_l']:g} um") from None
    rows = study.energy_rows(sizes, {corner: {"cv": curve, "tran": tran}}, {LIMITER: {corner: vths}})
    return rows[corner], vthp


def energy_run(sizes, corner, folder, vid_mv=VID_MV, periods=PERIODS):
    """The branch figures of the energy deck at one corner."""
    _, branches = flattened(sizes)
    clocked = [branch for branch, net in branches.items() if net == CLOCK]
    log = spice.run(folder, deck(sizes, corner, vid_mv, periods))
    try:
        charges, energies = read(log, [*branches, *LOADS], clocked, periods)
    except spice.SpiceError as error:
        raise spice.SpiceError(f"{folder}: {error}") from None
    return {"branches": {**branches, **{load: f"{net} load" for load, net in LOADS.items()}},
            "charges": charges, "energies": energies}


def corner_figures(sizes, corner, runs):
    """Parts, sum and eq. 5 extended at one corner from its four runs."""
    _, vdd, _ = spice.corner(corner)
    measured, tran = runs["energy"], runs["tran"]
    branches = {branch: net for branch, net in measured["branches"].items() if branch not in LOADS}
    parts, total = split(measured["charges"], measured["energies"], branches, vdd)
    ratio = check_sum(total, tran["energy_fj"])
    row, vthp = eq5_row(sizes, corner, runs["cv"], tran, runs["vth"])
    return {"vdd": vdd, "bench_fj": tran["energy_fj"], "sum_fj": total, "sum_over_bench": ratio,
            "parts": parts, "largest": largest(parts)["part"],
            "eq5": {"vthp_v": vthp["cc"], **extended(parts, row["eq5_fj"], tran["energy_fj"])},
            "branches_fc": {branch: {"node": net, **{phase: value * 1e15 for phase, value in
                                                      measured["charges"][branch].items()}}
                            for branch, net in measured["branches"].items()}}


def run(sizes, corners, jobs, folder=RUNS, vid_mv=VID_MV, periods=PERIODS):
    """Energy deck, tran, C(v) and the limiter's |Vthp| at each corner, JOBS at a time."""
    if jobs < 1:
        raise spice.SpiceError(f"jobs must be at least 1, got {jobs}")
    for corner in corners:
        spice.corner(corner)
    kinds = {
        "energy": lambda c: energy_run(sizes, c, Path(folder) / c / "energy", vid_mv, periods),
        "tran": lambda c: core.tran(sizes, c, Path(folder) / c / "tran", vid_mv, periods),
        "cv": lambda c: core.cv(sizes, c, Path(folder) / c / "cv"),
        "vth": lambda c: devices.vth_run(LIMITER, c, Path(folder) / c),
    }
    arguments = [(kind, corner) for corner in corners for kind in kinds]
    count = iter(range(1, len(arguments) + 1))

    def one(kind, corner):
        result = kinds[kind](corner)
        say(f"{corner}: {kind} ({next(count)} of {len(arguments)})")
        return result

    results = study.pool_map(one, arguments, jobs)
    runs = {corner: {} for corner in corners}
    for (kind, corner), result in zip(arguments, results):
        runs[corner][kind] = result
    return {corner: corner_figures(sizes, corner, runs[corner]) for corner in corners}


# report

def fixed(value, digits=1):
    """VALUE to DIGITS places, with no sign on a figure that rounds to zero."""
    text = report.f(value, digits)
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def parts_table(figures):
    corners = list(figures)
    header = ["group", "part"] + [f"{c}, {unit}" for c in corners for unit in ("fJ", "%")]
    first = figures[corners[0]]["parts"]
    rows = []
    for k, part in enumerate(first):
        row = [part["group"], part["part"]]
        for c in corners:
            entry = figures[c]["parts"][k]
            row += [fixed(entry["fj"]), fixed(entry["pct"])]
        rows.append(row)
    rows.append(["sum", "every supply branch"] + [cell for c in corners
                                                  for cell in (fixed(figures[c]["sum_fj"]), "100.0")])
    return report.table(header, rows)


def model_table(figures):
    rows = []
    for c, entry in figures.items():
        e = entry["eq5"]
        rows.append([c, report.f(entry["sum_fj"], 1), report.f(entry["bench_fj"], 1),
                     report.f(entry["sum_over_bench"]), report.f(e["vthp_v"]), report.f(e["eq5_fj"], 1),
                     report.f(e["modelled_fj"], 1), report.f(e["eq5_over_modelled"], 2),
                     report.f(e["left_out_fj"], 1), report.f(e["extended_fj"], 1),
                     report.f(e["extended_over_bench"]), "yes" if e["within_aim"] else "no"])
    return report.table(["corner", "sum of branches, fJ", "bench, fJ", "sum / bench", "abs(Vthp), V",
                         "eq. 5, fJ", "parts eq. 5 stands for, fJ", "eq. 5 / those parts",
                         "parts eq. 5 leaves out, fJ", "eq. 5 extended, fJ", "extended / bench",
                         f"within {100 * MODEL_AIM:g} %"], rows)


def record(figures, sizes_file, generated_by, corners, periods=PERIODS, vid_mv=VID_MV):
    return {"made_by": "python3 -m sizing.energy (sizing/energy.py)",
            "sizes_file": sizing_sizes.relative(str(sizes_file)), "sizes_generated_by": generated_by,
            "corners_run": list(corners), "periods": periods, "vid_mv": vid_mv, "sum_limit": SUM_LIMIT,
            "model_aim": MODEL_AIM, "corners": sizing_sizes.relative(figures)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.energy", description=__doc__.strip())
    parser.add_argument("--corners", nargs="+", default=list(spice.CORNERS), help="corners to run")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    # A failed run leaves no figures of an older one behind.
    RESULT.unlink(missing_ok=True)
    try:
        file = sizing_sizes.path()
        data = sizing_sizes.load(file)
        say(f"sizes from {file}, {data['generated_by']}")
        figures = run(data["sizes"], args.corners, args.jobs)
    except (spice.SpiceError, models.ModelError, sizing_sizes.SizesError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1

    # print and keep
    print(parts_table(figures))
    print()
    print(model_table(figures))
    for c, entry in figures.items():
        say(f"{c}: largest part {entry['largest']}")
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(json.dumps(record(figures, file, data["generated_by"], args.corners), indent=1) + "\n")
    say(f"wrote {RESULT.relative_to(spice.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
