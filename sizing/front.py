"""Round 2 of the sizing study: energy at ff against derated delay at ss."""

import hashlib
import json
import math
import random
from pathlib import Path

from sizing import core, spice

RUNS = spice.RUNS / "front"
CACHE = RUNS / "cache"
RECORD = spice.ROOT / "sizing" / "front.json"
SEED = 20261226
VID_MV = 1.0

# Each period takes about 1.5 s of ngspice at one corner, so the front runs five periods a
# point (Vid +, -, +, -, +) and the chosen point gets the study's whole nine.
PERIODS = 4

# The knobs, moved together. The pair's gate area is a share of round 1's, and its L is
# changed at fixed gate area; the latch scales both cross-coupled widths.
KNOBS = {
    "area": (0.64, 0.8, 1.0),
    "in_l": (0.35, 0.5),
    "tail_x": (5.0, 6.0, 7.0, 8.0, 9.0, 10.0),
    "lim_l": (0.35, 0.5),
    "latch": (1, 2, 4),
    "lin_w": (6.0, 8.0, 10.0),
    "rst_w": (0.42, 1.0, 2.0),
    "ck1": ((0.42, 0.84), (1.0, 2.0), (2.0, 4.0)),
    "ck2": ((0.42, 0.84), (1.0, 2.0)),
}
SAMPLES = 180
REFINED = 4
NEIGHBOURS = 12
REFINE_ROUNDS = 2

# The point's rules
SIGMA_MV = 2.2
DELAY_AIM_NS = 2.7
SAVING_PCT = 15.0
AREA_UM2 = 600.0
DERATING_TOLERANCE = 0.05

# The latch cells whose extracted-to-schematic tau ratios derate the regeneration, by scale
LATCH_CELLS = {1: "lat", 2: "lat_2x", 4: "lat_4x", 8: "lat_8x"}


class FrontError(RuntimeError):
    """A front that cannot be made or read."""


def grid_width(value, step=0.01):
    return round(round(value / step) * step, 6)


def sizes_of(knobs, base):
    """The core's sizes at the knobs' values, the rest as in BASE (round 1's choice)."""
    sizes = dict(base)
    area = base["in_w"] * base["in_l"] * knobs["area"]
    sizes.update(in_l=knobs["in_l"], in_w=grid_width(area / knobs["in_l"]), tail_x=knobs["tail_x"],
                 lim_l=knobs["lim_l"], lin_w=knobs["lin_w"], rst_w=knobs["rst_w"],
                 xn_w=grid_width(base["xn_w"] * knobs["latch"]), xp_w=grid_width(base["xp_w"] * knobs["latch"]),
                 clk1_n_w=knobs["ck1"][0], clk1_p_w=knobs["ck1"][1],
                 clk2_n_w=knobs["ck2"][0], clk2_p_w=knobs["ck2"][1])
    return sizes


def knobs_of(base):
    """Round 1's choice on the knobs' grid."""
    return {"area": 1.0, "in_l": base["in_l"], "tail_x": base["tail_x"], "lim_l": base["lim_l"], "latch": 1,
            "lin_w": base["lin_w"], "rst_w": base["rst_w"],
            "ck1": (base["clk1_n_w"], base["clk1_p_w"]), "ck2": (base["clk2_n_w"], base["clk2_p_w"])}


def name_of(knobs):
    ck1, ck2 = knobs["ck1"], knobs["ck2"]
    return (f"a{knobs['area']:g}_l{knobs['in_l']:g}_x{knobs['tail_x']:g}_lim{knobs['lim_l']:g}"
            f"_lat{knobs['latch']}_lin{knobs['lin_w']:g}_rst{knobs['rst_w']:g}"
            f"_ck{ck1[0]:g}-{ck1[1]:g}_{ck2[0]:g}-{ck2[1]:g}")


def sample(count, seed=SEED):
    """COUNT points drawn over the knobs' grid, each knob on its own, by a fixed seed."""
    draw = random.Random(seed)
    return [{name: draw.choice(values) for name, values in KNOBS.items()} for _ in range(count)]


def neighbours(knobs, count, seed):
    """COUNT points that move two or three knobs of KNOBS one step each, by a fixed seed."""
    draw = random.Random(seed)
    found = []
    for _ in range(count * 4):
        if len(found) == count:
            break
        moved = dict(knobs)
        for name in draw.sample(list(KNOBS), draw.choice((2, 3))):
            values = KNOBS[name]
            at = values.index(knobs[name]) if knobs[name] in values else 0
            step = draw.choice((-1, 1))
            moved[name] = values[min(max(at + step, 0), len(values) - 1)]
        if moved != knobs and moved not in found:
            found.append(moved)
    return found


# runs

def run(sizes, corner, folder, periods=PERIODS, cache=CACHE):
    """The core's tran figures, or why it missed; a run is kept under the digest of its deck,
    so that the same deck is never run twice."""
    deck = core.tran_deck(sizes, corner, VID_MV, periods)
    digest = hashlib.sha1(deck.encode()).hexdigest()
    kept = Path(cache) / f"{digest}.json"
    if kept.exists():
        return json.loads(kept.read_text())
    try:
        log = spice.run(folder, deck)
        figures = core.read_tran(log, corner, VID_MV, periods)
        result = {key: figures[key] for key in ("delay_ns", "energy_fj", "energy_conv_fj", "saving_pct",
                                                "t_dv0_ns", "t_regen_ns", "delay_conv_ns")}
    except spice.SpiceError as error:
        # a block that never decides leaves ngspice's measures out of their interval
        if not any(word in str(error) for word in ("decided", "split", "out of interval")):
            raise
        result = {"missed": str(error).splitlines()[0]}
    kept.parent.mkdir(parents=True, exist_ok=True)
    kept.write_text(json.dumps(result))
    return result


# derating

def ratios(calibration, corner, latch_scale):
    """The extracted-to-schematic ratios of the first layout: the part before dV0 by its own,
    the regeneration by the tau of the latch at LATCH_SCALE."""
    try:
        split = calibration["split"][corner]
        before = split["extracted"]["t_dv0_ns"] / split["schematic"]["t_dv0_ns"]
        cell = calibration["latch"][LATCH_CELLS[latch_scale]][corner]
        latch = cell["extracted_ps"] / cell["schematic_ps"]
    except KeyError as missing:
        raise FrontError(f"the first layout's record has no {missing} for {corner}, latch x{latch_scale}") from None
    if not (before > 0 and latch > 0 and math.isfinite(before) and math.isfinite(latch)):
        raise FrontError(f"the first layout's ratios at {corner} are not positive: {before}, {latch}")
    return before, latch


def derated(figures, calibration, corner, latch_scale):
    """The delay expected after extraction: each part of the schematic's split by its own ratio."""
    if "missed" in figures:
        return None
    before, latch = ratios(calibration, corner, latch_scale)
    return figures["t_dv0_ns"] * before + figures["t_regen_ns"] * latch


# rules

def pair_key(knobs):
    return f"{knobs['area']:g} {knobs['in_l']:g}"


def latch_slack(figures, corner, latch_scale, budget, calibration):
    """What the library's latch budget leaves at CORNER, ps: the tau that the delay's margin
    allows the latch (its schematic tau and the margin over ln((VDD/2) / dV0), as the library's
    lat_tau row derives it) less the latch's extracted tau and the row's rounding."""
    if not budget or corner not in budget:
        return None
    cell = calibration["latch"][LATCH_CELLS[latch_scale]][corner]
    scale = cell["schematic_ps"] / calibration["latch"]["lat"][corner]["schematic_ps"]
    allowed = (budget[corner]["tau_ps"] * scale
               + (budget["delay_limit_ns"] - figures["delay_ns"]) * 1000 / budget[corner]["log"])
    return allowed - cell["extracted_ps"] - budget["rounding_ps"]


def verdict(point, sigmas, corners=("tt", "ss", "ff"), budget=None, calibration=None):
    """Which of the point's rules it misses: sigma of its pair, derated delay at ss, saving,
    the library's latch budget, predicted box. A rule without a figure yet is missed with its
    reason."""
    misses = []
    sigma = sigmas.get(pair_key(point["knobs"]))
    if sigma is None:
        misses.append("sigma: no run of its pair")
    elif sigma > SIGMA_MV:
        misses.append(f"sigma {sigma:.2f} mV")
    delay = point.get("derated_ss_ns")
    if delay is None:
        misses.append("delay: no decision at ss")
    elif delay > DELAY_AIM_NS:
        misses.append(f"delay {delay:.2f} ns")
    for corner in corners:
        figures = point["corners"].get(corner)
        if figures is None:
            misses.append(f"saving: not run at {corner}")
        elif "missed" in figures:
            misses.append(f"saving: no decision at {corner}")
        elif figures["saving_pct"] < SAVING_PCT:
            misses.append(f"saving {figures['saving_pct']:.1f} % at {corner}")
    for corner in corners:
        figures = point["corners"].get(corner)
        if figures and "missed" not in figures:
            slack = latch_slack(figures, corner, point["knobs"]["latch"], budget, calibration)
            if slack is not None and slack < 0:
                misses.append(f"latch budget {slack:.0f} ps at {corner}")
    area = point.get("area_um2")
    if area is None:
        misses.append("box: not predicted")
    elif area > AREA_UM2:
        misses.append(f"box {area:.1f} um2")
    return misses


def energy_ff(point):
    figures = point["corners"].get("ff", {})
    return figures.get("energy_fj", math.inf)


def least_energy(points):
    """The point of least energy at ff; ties go to the first."""
    if not points:
        return None
    return min(points, key=energy_ff)


def pareto(points):
    """The points that no other beats on both derated delay at ss and energy at ff, by delay."""
    scored = [p for p in points if p.get("derated_ss_ns") is not None and math.isfinite(energy_ff(p))]
    front = []
    for p in sorted(scored, key=lambda p: (p["derated_ss_ns"], energy_ff(p))):
        if not front or energy_ff(p) < energy_ff(front[-1]):
            front.append(p)
    return front


# the sweep

def evaluate(points, corners, calibration, pool_map, jobs, folder=RUNS):
    """Run CORNERS of every point that lacks them, and derate its delay at ss."""
    arguments = [(p, c) for p in points for c in corners if c not in p["corners"]]
    results = pool_map(lambda p, c: run(p["sizes"], c, Path(folder) / p["name"] / c), arguments, jobs)
    for (p, c), result in zip(arguments, results):
        p["corners"][c] = result
    for p in points:
        if "ss" in p["corners"]:
            p["derated_ss_ns"] = derated(p["corners"]["ss"], calibration, "ss", p["knobs"]["latch"])
    return points


def point(knobs, base):
    return {"name": name_of(knobs), "knobs": knobs, "sizes": sizes_of(knobs, base), "corners": {}}


def sweep(base, calibration, sigmas, boxes, pool_map, jobs, say=print, budget=None):
    """The front: a seeded sample of the knobs, then points around the lightest that meet
    the rules at ss and ff, then tt and the box of every candidate."""
    start = [knobs_of(base)] + sample(SAMPLES)
    points, seen = [], set()
    for knobs in start:
        if name_of(knobs) not in seen:
            seen.add(name_of(knobs))
            points.append(point(knobs, base))
    say(f"front: {len(points)} points at ss and ff")
    evaluate(points, ("ss", "ff"), calibration, pool_map, jobs)

    # refine around the best points at ss and ff, twice
    for round_ in range(REFINE_ROUNDS):
        best = promising(points, sigmas, budget, calibration)[:REFINED]
        added = []
        for rank, start in enumerate(best):
            for knobs in neighbours(start["knobs"], NEIGHBOURS, SEED + 100 * (round_ + 1) + rank):
                if name_of(knobs) not in seen:
                    seen.add(name_of(knobs))
                    added.append(point(knobs, base))
        say(f"front: {len(added)} points around the {len(best)} best, round {round_ + 1}")
        evaluate(added, ("ss", "ff"), calibration, pool_map, jobs)
        points += added

    # tt and the box of every point that holds its sigma and saves at ss and ff, and of the front
    fronts = {key: pareto([p for p in points if pair_key(p["knobs"]) == key]) for key in pairs()}
    wanted = {p["name"]: p for p in promising(points, sigmas, budget, calibration)
              + [p for front in fronts.values() for p in front]}
    say(f"front: tt and box of {len(wanted)} points")
    evaluate(list(wanted.values()), ("tt",), calibration, pool_map, jobs)
    for p, area in zip(wanted.values(), boxes([p["sizes"] for p in wanted.values()])):
        p["area_um2"] = area
    for p in points:
        p["misses"] = verdict(p, sigmas, budget=budget, calibration=calibration)
    return points, fronts


def promising(points, sigmas, budget=None, calibration=None):
    """The points that meet their pair's sigma, the saving and the latch budget at ss and ff:
    those within the delay aim lightest first, then the rest fastest first."""
    usable = [p for p in points if not [m for m in verdict(p, sigmas, ("ss", "ff"), budget, calibration)
                                        if not m.startswith(("box", "delay "))]]
    within = sorted((p for p in usable if p["derated_ss_ns"] <= DELAY_AIM_NS), key=energy_ff)
    beyond = sorted((p for p in usable if p["derated_ss_ns"] > DELAY_AIM_NS), key=lambda p: p["derated_ss_ns"])
    return within + beyond


def pairs():
    return [f"{a:g} {l:g}" for a in KNOBS["area"] for l in KNOBS["in_l"]]


def ranked(points):
    """The points that meet every rule, lightest at ff first. Failing any, those that miss only
    the delay aim and come within the derating's own 5 % of the fastest at ss, lightest first,
    then the rest of them fastest first: the derating cannot tell delays that close apart."""
    met = [p for p in points if not p["misses"]]
    if met:
        return sorted(met, key=energy_ff)
    slow = [p for p in points if p["misses"] and all(m.startswith("delay ") for m in p["misses"])]
    if not slow:
        raise FrontError("no point of the front meets the rules other than the delay aim")
    fastest = min(p["derated_ss_ns"] for p in slow)
    near = sorted((p for p in slow if p["derated_ss_ns"] <= fastest * (1 + DERATING_TOLERANCE)), key=energy_ff)
    rest = sorted((p for p in slow if p not in near), key=lambda p: p["derated_ss_ns"])
    return near + rest


def choose(points):
    """The first of the ranked points, and whether it meets every rule."""
    best = ranked(points)[0]
    return best, not best["misses"]


def relative(text):
    """TEXT with the project's folder taken out of its paths, as a committed record keeps them."""
    return text.replace(f"{spice.ROOT}/", "")


def record(points, fronts, chosen, aim_met, calibration, sigmas):
    """The front as sizes.json keeps it."""
    def slim(p):
        corners = {c: {"missed": relative(f["missed"])} if "missed" in f else f for c, f in p["corners"].items()}
        return {"knobs": p["knobs"], "corners": corners, "derated_ss_ns": p.get("derated_ss_ns"),
                "area_um2": p.get("area_um2"), "misses": p["misses"]}
    return {
        "seed": SEED, "periods": PERIODS, "samples": SAMPLES, "knobs": KNOBS,
        "rules": {"sigma_mv": SIGMA_MV, "delay_aim_ns": DELAY_AIM_NS, "saving_pct": SAVING_PCT,
                  "area_um2": AREA_UM2},
        "calibration": calibration["generated_by"], "sigmas_mv": sigmas,
        "points": {p["name"]: slim(p) for p in points},
        "fronts": {key: [p["name"] for p in front] for key, front in fronts.items()},
        "start": points[0]["name"], "chosen": chosen["name"], "aim_met": aim_met,
    }


def plot(result, path):
    """Energy at ff against derated delay at ss, one curve a pair area, the limits drawn."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    points = result["points"]
    figure, axes = pyplot.subplots(figsize=(9, 4.5), dpi=100)
    scored = [p for p in points.values() if p["derated_ss_ns"] is not None and "energy_fj" in p["corners"].get("ff", {})]
    axes.scatter([p["derated_ss_ns"] for p in scored], [p["corners"]["ff"]["energy_fj"] for p in scored],
                 s=6, color="0.75", label="every point")
    for key, names in result["fronts"].items():
        if not names:
            continue
        area, length = key.split()
        axes.plot([points[n]["derated_ss_ns"] for n in names], [points[n]["corners"]["ff"]["energy_fj"] for n in names],
                  marker="o", markersize=3, label=f"pair area x{area}, L {length} um")
    chosen = points[result["chosen"]]
    axes.plot([chosen["derated_ss_ns"]], [chosen["corners"]["ff"]["energy_fj"]], marker="*", markersize=14,
              color="black", linestyle="none", label="chosen point")
    axes.axvline(DELAY_AIM_NS, color="black", linestyle="--", linewidth=1)
    axes.axvline(3.0, color="black", linewidth=1)
    axes.axhline(200.0, color="black", linewidth=1)
    axes.set_xlabel("delay at ss, derated to the layout, ns")
    axes.set_ylabel("energy at ff, schematic, fJ")
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


# the committed record

def write_record(record, generated_by, path=RECORD):
    """The front with its generator, a point a line, so that the file stays readable."""
    head = {key: value for key, value in record.items() if key != "points"}
    lines = ["{", f' "generated_by": {json.dumps(generated_by)},']
    lines += [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()]
    points = list(record["points"].items())
    lines.append(' "points": {')
    lines += [f"  {json.dumps(name)}: {json.dumps(entry)}{',' if k < len(points) - 1 else ''}"
              for k, (name, entry) in enumerate(points)]
    lines += [" }", "}"]
    Path(path).write_text("\n".join(lines) + "\n")


def load_record(path=RECORD):
    """The committed front; a missing or garbled file, or one without its points, fails."""
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FrontError(f"no front record {path} (make sizing writes it)") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise FrontError(f"{path} cannot be read as JSON: {error}") from None
    if not isinstance(data, dict):
        raise FrontError(f"{path} does not hold an object")
    for key in ("generated_by", "points", "fronts", "chosen", "start"):
        if key not in data:
            raise FrontError(f"{path} has no {key}")
    for name in [data["chosen"], data["start"]] + [n for names in data["fronts"].values() for n in names]:
        if name not in data["points"]:
            raise FrontError(f"{path} names the point {name}, which it does not hold")
    return data
