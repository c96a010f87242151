"""The sizing study of dtcomp."""

import argparse
import hashlib
import json
import math
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import avt, box, core, devices, first_layout, front, mirrors, models, offset_mc, report, spice
from sizing import sizes as sizing_sizes

ROOT = spice.ROOT
SPEC = ROOT / "signoff" / "dtcomp.limits.toml"
SIZES = sizing_sizes.DEFAULT
DOC = ROOT / "doc" / "study.md"
RUNS = spice.RUNS / "study"

# choices of the study, each argued in doc/study.md
LATCH_SHARE = 0.10
INPUT_L = 0.35
INPUT_PATTERN = "ABBAABBA/BAABBAAB"
INPUT_FINGERS = 16
LIMITER_L = 0.35
FLOOR_MARGIN = 0.10
TAIL_XS = (2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0)
FIRST_X = 4.0
LATCH_INPUT_WS = (2.0, 3.0, 4.0, 6.0)
MARGIN_AIM = 0.15
LATCH_LENGTHS = (0.35, 0.5, 0.75, 1.0)
VID_MV = 1.0
PAIR_SAMPLES = 200
POINT_SAMPLES = 500
POINT_TRIES = 3
FIGURE = ROOT / "doc" / "study_front.png"
LIBRARY = ROOT / "signoff" / "megro.toml"
LATCH_ROUNDING_PS = 10


def say(text):
    print(f"sizing: {text}", file=sys.stderr, flush=True)


def specification(path=SPEC):
    """The limits of the rows the study sizes for, from the locked specification."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text())["spec"]}
    try:
        return {"offset_sigma_mv": rows["offset_sigma"]["max"], "offset_samples": rows["offset_sigma"]["samples"],
                "delay_ns": rows["delay"]["max"], "energy_fj": rows["energy"]["max"],
                "saving_pct": rows["saving"]["min"],
                "model_ratio": (rows["energy_model"]["min"], rows["energy_model"]["max"])}
    except KeyError as missing:
        raise spice.SpiceError(f"{path}: the specification has no {missing}") from None


def vth(table, device, corner, l):
    return table[device][corner][l]["cc"]


def avt_at(avts, device, l):
    try:
        return avts[device][l]["avt_mv_um"]
    except KeyError:
        raise spice.SpiceError(f"the device table has no Avt of {device} at L = {l:g} um; "
                               f"add it to AVT_LENGTHS_UM in sizing/devices.py") from None


def floor_table(vths, corners):
    """Supply floor per corner, limiter L and latch input L."""
    rows = {}
    for corner in corners:
        vdd = spice.corner(corner)[1]
        for l_lim in LATCH_LENGTHS:
            for l_lin in LATCH_LENGTHS:
                entry = models.supply_floor(vth(vths, "pfet_01v8_lvt", corner, l_lim),
                                            vth(vths, "nfet_01v8_lvt", corner, l_lin), vdd)
                rows[corner, l_lim, l_lin] = entry
    return rows


def pick_latch_length(floors, corners):
    """The shortest latch input L whose floor margin, with the study's limiter, is
    FLOOR_MARGIN of VDD or more at every corner of the specification."""
    for l_lin in LATCH_LENGTHS:
        if all(floors[corner, LIMITER_L, l_lin]["margin_pct"] >= 100 * FLOOR_MARGIN for corner in corners):
            return l_lin
    raise spice.SpiceError(f"no latch input L of {LATCH_LENGTHS} leaves {FLOOR_MARGIN:.0%} of VDD at every corner")


def pool_map(function, arguments, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *argument) for argument in arguments]
        return [future.result() for future in futures]


def delay_model(sizes, corner, vths, curve, bias):
    vdd = spice.corner(corner)[1]
    vthn = vth(vths, "nfet_01v8_lvt", corner, sizes["lin_l"])
    return models.delay(
        c_o1=core.charge_equivalent(curve, 0.0, vthn) * 1e-15, c_latch=bias["c_latch_ff"] * 1e-15,
        i_tail=bias["itail_a"], gm_in=bias["gm_in_s"], vthn=vthn, i_latch=bias["ilatch_a"],
        gm_lin=bias["gm_lin_s"], gm_latch=bias["gm_latch_s"],
        vthp_latch=vth(vths, "pfet_01v8_lvt", corner, sizes["xp_l"]), vdd=vdd, vid=VID_MV * 1e-3,
        c_clock=bias["c_clkb_ff"] * 1e-15, i_clock=bias["iclk_a"],
        c_out=core.LOAD_F + bias["c_out_self_ff"] * 1e-15, i_out=bias["iout_a"])


def o1_latch(sizes, corner, vths):
    """O1 while the latch falls: 1.5 Vthn, the paper's level of a strong latch, or the
    limiter's stop if that comes first."""
    vdd = spice.corner(corner)[1]
    return min(1.5 * vth(vths, "nfet_01v8_lvt", corner, sizes["lin_l"]),
               vdd - vth(vths, "pfet_01v8_lvt", corner, sizes["lim_l"]))


def characterise(sizes, corners, vths, folder, jobs, trans=None):
    """tran, C(v) and bias of SIZES at CORNERS; TRANS holds tran results already run."""
    trans = dict(trans or {})
    missing = [corner for corner in corners if corner not in trans]
    arguments = ([("tran", corner) for corner in missing] + [("cv", corner) for corner in corners]
                 + [("bias", corner) for corner in corners])

    def one(kind, corner):
        path = Path(folder) / f"{kind}_{corner}"
        if kind == "tran":
            return tran_point(sizes, corner, path)
        if kind == "cv":
            return core.cv(sizes, corner, path)
        return core.bias(sizes, corner, path, o1_latch(sizes, corner, vths),
                         vth(vths, "pfet_01v8_lvt", corner, sizes["xp_l"]))

    results = pool_map(one, arguments, jobs)
    out = {corner: {"tran": trans.get(corner)} for corner in corners}
    for (kind, corner), result in zip(arguments, results):
        out[corner][kind] = result
    return out


def energy_rows(sizes, figures, vths):
    rows = {}
    for corner, entry in figures.items():
        vdd = spice.corner(corner)[1]
        vthp = vth(vths, "pfet_01v8_lvt", corner, sizes["lim_l"])
        curve, tran = entry["cv"], entry["tran"]
        c_removed = core.charge_equivalent(curve, vdd - vthp, vdd)
        c_lim = core.charge_equivalent(curve, 0.0, vdd - vthp)
        c_all = core.charge_equivalent(curve, 0.0, vdd)
        e5 = models.eq5(c_lim, vdd, vthp)
        e6 = models.eq6(c_all, vdd)
        conv_parts = tran["parts_conv_fj"]
        other = tran["energy_conv_fj"] - conv_parts["vpre"]
        rows[corner] = {
            "vdd": vdd, "vthp": vthp, "c_removed_ff": c_removed, "c_single_ff": curve[0][1],
            "eq5_fj": e5, "eq6_fj": e6, "eq7_pct": models.eq7(vthp, vdd),
            "pre_lim_fj": tran["parts_fj"]["vpre"], "pre_conv_fj": conv_parts["vpre"],
            "other_conv_fj": other,
            "predicted_saving_pct": models.predicted_saving(e5, e6, other),
            "saving_pct": tran["saving_pct"],
            "model_ratio": models.model_ratio(tran["energy_conv_fj"], tran["energy_fj"], c_removed, vdd, vthp),
            "model_ratio_single_c": models.model_ratio(tran["energy_conv_fj"], tran["energy_fj"], curve[0][1],
                                                       vdd, vthp),
        }
    return rows


def attempt(sizes, corner, folder):
    """One attempt's tran figures, or why it missed: an attempt may be too slow to decide
    within the evaluation phase, which is a result and not a failure of the study."""
    try:
        run = core.tran(sizes, corner, folder, VID_MV)
    except spice.SpiceError as error:
        if "decided" not in str(error):
            raise
        return {"missed": str(error)}
    return {k: run[k] for k in ("delay_ns", "energy_fj", "energy_conv_fj", "saving_pct")}


def attempt_variants(sizes, avt_in, pair_limit):
    """One change each from the chosen size, for a row that no tail width meets."""
    exact_area = models.gate_area(avt_in, pair_limit)
    return {
        "least_latch": {"about": "latch at the least that megro::xlatch draws, resets and clock inverters at their least widths",
                        "sizes": dict(sizes, lin_w=2.0, xn_w=0.84, xp_w=0.84, lrst_w=0.42, rst_w=0.42,
                                      clk1_n_w=0.42, clk1_p_w=0.84, clk2_n_w=0.42, clk2_p_w=0.84)},
        "limiter_0.5": {"about": "limiter L 0.5 um, a larger abs(Vthp) that stops O1 lower",
                        "sizes": dict(sizes, lim_l=0.5)},
        "limiter_1": {"about": "limiter L 1 um", "sizes": dict(sizes, lim_l=1.0)},
        "pair_at_limit": {"about": "input pair sized to the pair's limit with no sampling margin",
                          "sizes": dict(sizes, in_w=models.finger_width(exact_area, INPUT_L, INPUT_FINGERS))},
        "input_l_0.5": {"about": "input pair L 0.5 um at the same W L",
                        "sizes": dict(sizes, in_l=0.5, in_w=models.finger_width(
                            sizes["in_w"] * INPUT_FINGERS * INPUT_L, 0.5, INPUT_FINGERS))},
    }


# device table

def thresholds(jobs, corners=tuple(spice.ALL_CORNERS), used=tuple(spice.DEVICES), runs=devices.FOLDER):
    say(f"device table: threshold voltages of {len(used)} devices at {len(corners)} corners")
    return devices.vth_table(corners, jobs, used, runs)


def mismatch(jobs, lengths=None, runs=avt.RUNS):
    say("device table: Avt")
    return devices.avt_table(jobs, lengths, runs)


def device_table(jobs, reuse=False):
    """Vth of every device at every corner, and Avt at the lengths the design uses."""
    if reuse and devices.TABLE.exists():
        say(f"device table from {devices.TABLE}")
        saved = json.loads(devices.TABLE.read_text())
        vths = {d: {c: {float(l): v for l, v in by.items()} for c, by in cs.items()} for d, cs in saved["vth"].items()}
        avts = {d: {float(l): v for l, v in by.items()} for d, by in saved["avt"].items()}
        return vths, avts
    vths = thresholds(jobs)
    avts = mismatch(jobs)
    devices.TABLE.parent.mkdir(parents=True, exist_ok=True)
    devices.TABLE.write_text(json.dumps({"vth": devices.keyed_by_text(vths),
                                         "avt": devices.keyed_by_text(avts)}, indent=1))
    return vths, avts


# Avt: offset to W/L

def input_pair(spec, avts):
    avt_in = avt_at(avts, "pfet_01v8_lvt", INPUT_L)
    limit = models.pair_sigma_limit(spec["offset_sigma_mv"], LATCH_SHARE)
    design = models.design_sigma(limit, spec["offset_samples"])
    area = models.gate_area(avt_in, design)
    in_w = models.finger_width(area, INPUT_L, INPUT_FINGERS)
    say(f"input pair: {INPUT_FINGERS} x {in_w} x {INPUT_L} um for {design:.3f} mV")
    return {"avt_input_mv_um": avt_in, "pair_sigma_limit_mv": limit, "pair_sigma_design_mv": design,
            "pair_area_um2": area, "in_w": in_w}


# floor

def floor(vths, pair):
    """The supply floor table, and the first sizes with the latch input L it picks."""
    floors = floor_table(vths, list(spice.ALL_CORNERS))
    lin_l = pick_latch_length(floors, list(spice.CORNERS))
    sizes = dict(core.DEFAULT_SIZES, in_w=pair["in_w"], in_fingers=INPUT_FINGERS, in_l=INPUT_L,
                 lim_l=LIMITER_L, lin_l=lin_l)
    return floors, sizes


# tran characterisation

def tran_point(sizes, corner, folder):
    """The core's tran figures at VID_MV."""
    return core.tran(sizes, corner, folder, VID_MV)


def latch_inputs(spec, sizes, avts, jobs):
    """The latch input W: the least from its offset share at the gain of a first tail, then
    the fastest at ss of the widths above it."""
    corners = list(spice.CORNERS)
    first_sizes = dict(sizes, tail_x=FIRST_X)
    measured = pool_map(lambda c: core.latch_gain(first_sizes, c, RUNS / f"gain_{c}"), [(c,) for c in corners], jobs)
    gains = {c: m["gain"] for c, m in zip(corners, measured)}
    gain_corner, gain = models.worst({c: {"gain": g} for c, g in gains.items()}, "gain", highest=False)
    latch_limit = models.latch_sigma_limit(spec["offset_sigma_mv"], LATCH_SHARE, gain)
    avt_lin = avt_at(avts, "nfet_01v8_lvt", sizes["lin_l"])
    lin_area = models.gate_area(avt_lin, models.design_sigma(latch_limit, spec["offset_samples"]))
    lin_least = models.finger_width(lin_area, sizes["lin_l"], 1)

    # megro::block draws the latch inputs as four fingers, so a width of its own must split
    # into four on the grid
    drawn_least = round(4 * models.finger_width(lin_area, sizes["lin_l"], 4), 6)
    widths = [w for w in LATCH_INPUT_WS if w >= lin_least] or [drawn_least]
    runs = pool_map(lambda w: tran_point(dict(sizes, tail_x=FIRST_X, lin_w=w), "ss", RUNS / f"latch_{w:g}_ss"),
                    [(w,) for w in widths], jobs)
    sweep = {w: r for w, r in zip(widths, runs)}
    lin_w, _ = models.worst({w: {"delay": r["delay_ns"]} for w, r in sweep.items()}, "delay", highest=False)
    say(f"latch inputs: {lin_w} x {sizes['lin_l']} um (least {lin_least}, gain {gain:.1f} at {gain_corner})")
    return lin_w, {"gain_first": gains, "latch_sigma_limit_mv": latch_limit, "avt_latch_mv_um": avt_lin,
                   "latch_area_um2": lin_area, "latch_least_w_um": lin_least}, sweep


def tail_width(spec, sizes, jobs):
    """The tail width X from the delay at ss and the energy at ff."""
    arguments = [(x, corner) for x in TAIL_XS for corner in ("ss", "ff")]
    results = pool_map(lambda x, corner: tran_point(dict(sizes, tail_x=x), corner, RUNS / f"tail_{x:g}_{corner}"),
                       arguments, jobs)
    sweep = {}
    for (x, corner), result in zip(arguments, results):
        sweep.setdefault(x, {})[corner] = result
    candidates = {x: models.margins(r["ss"]["delay_ns"], spec["delay_ns"], r["ff"]["energy_fj"], spec["energy_fj"])
                  for x, r in sweep.items()}
    tail_x, picked_for, met = models.pick_tail(candidates, MARGIN_AIM)
    say(f"tail X = {tail_x} um, picked for {', '.join(picked_for)} ({'aim met' if met else 'aim not met'})")
    return {"picked": tail_x, "picked_for": picked_for, "aim_met": met, "sweep": sweep, "margins": candidates,
            "unmet": [row for row in ("delay", "energy") if row not in picked_for]}


def chosen(sizes, vths, jobs, trans):
    """The chosen size at every corner and crossing: tran, C(v), bias, the models, headroom,
    eq. 7 and the final gain."""
    corners = list(spice.CORNERS)
    figures = characterise(sizes, corners, vths, RUNS / "chosen", jobs, trans)
    crossings = list(spice.CROSSINGS)
    crossing_bias = pool_map(lambda c: core.bias(sizes, c, RUNS / f"chosen/bias_{c}", o1_latch(sizes, c, vths),
                                                 vth(vths, "pfet_01v8_lvt", c, sizes["xp_l"])),
                             [(c,) for c in crossings], jobs)
    biases = {**{c: figures[c]["bias"] for c in corners}, **dict(zip(crossings, crossing_bias))}
    gains = pool_map(lambda c: core.latch_gain(sizes, c, RUNS / f"gain_chosen_{c}"), [(c,) for c in corners], jobs)
    return {
        "figures": figures,
        "energy": energy_rows(sizes, figures, vths),
        "delays": {c: delay_model(sizes, c, vths, figures[c]["cv"], figures[c]["bias"]) for c in corners},
        "headroom": {c: models.headroom(spice.corner(c)[1], core.VCM, vth(vths, "pfet_01v8_lvt", c, sizes["in_l"]),
                                        spice.corner(c)[1] - b["cs_v"]) for c, b in biases.items()},
        "eq7": {c: models.eq7(vth(vths, "pfet_01v8_lvt", c, sizes["lim_l"]), spice.corner(c)[1])
                for c in spice.ALL_CORNERS},
        "gains": {c: g["gain"] for c, g in zip(corners, gains)},
    }


# attempts

def attempts(sizes, unmet, pair, jobs):
    """On a row that no tail width meets, one attempt a change of one choice, at ss and ff."""
    found = {}
    if not unmet:
        return found
    variants = attempt_variants(sizes, pair["avt_input_mv_um"], pair["pair_sigma_limit_mv"])
    arguments = [(name, corner) for name in variants for corner in ("ss", "ff")]
    runs = pool_map(lambda name, corner: attempt(variants[name]["sizes"], corner,
                                                 RUNS / f"attempt_{name}_{corner}"), arguments, jobs)
    for (name, corner), run in zip(arguments, runs):
        found.setdefault(name, {"about": variants[name]["about"], "sizes": variants[name]["sizes"]})[corner] = run
    return found


# round 2: the front, calibrated on the first layout

def with_clock_pair(sizes):
    """Sizes of the first layout, whose two clock inverters shared clk_n_w and clk_p_w."""
    sizes = dict(sizes)
    if "clk_n_w" in sizes:
        n, p = sizes.pop("clk_n_w"), sizes.pop("clk_p_w")
        sizes.update(clk1_n_w=n, clk1_p_w=p, clk2_n_w=n, clk2_p_w=p)
    return sizes


def offsets(sizes, corner, samples, jobs, label):
    """The schematic's offset over SAMPLES mismatch samples at SIZES; a run is kept under the
    digest of its sizes and of the schematics' generators, and never made twice. The copy
    rewrites every schematic from the sizes, so the committed ones do not count."""
    sources = sorted((ROOT / "xschem").glob("*.py"))
    digest = hashlib.sha1(json.dumps(sizes, sort_keys=True).encode()
                          + b"".join(path.read_bytes() for path in sources)).hexdigest()[:12]
    folder = RUNS / "offset" / f"{label}_{corner}_{samples}_{digest}"
    kept = folder / "figures.json"
    if kept.exists():
        say(f"offset: {label} at {corner} kept from {folder.relative_to(ROOT)}")
        return json.loads(kept.read_text())
    return offset_mc.sigma(sizes, corner, samples, jobs, folder)


def slim_offset(figures, sizes=None):
    kept = {k: figures[k] for k in ("samples", "mean_mv", "sigma_mv", "agree_worst_mv", "agree_over")}
    if sizes:
        kept.update(in_w=sizes["in_w"], in_l=sizes["in_l"])
    return kept


def pair_offsets(base, jobs):
    """Sigma at tt from PAIR_SAMPLES samples for each pair area and L of the front, the rest at BASE."""
    found = {}
    for key in front.pairs():
        area, length = (float(v) for v in key.split())
        sizes = front.sizes_of(dict(front.knobs_of(base), area=area, in_l=length), base)
        say(f"offset: pair area x{area:g} at L = {length:g} um, {PAIR_SAMPLES} samples at tt")
        found[key] = slim_offset(offsets(sizes, "tt", PAIR_SAMPLES, jobs, f"pair_{area:g}_{length:g}"), sizes)
    return found


def derating_check(calibration):
    """The first layout's schematic derated against its extracted delay, each corner."""
    checks = {}
    for c in spice.CORNERS:
        split = calibration["split"][c]
        derated = front.derated(split["schematic"], calibration, c, 1)
        _, latch = front.ratios(calibration, c, 1)
        extracted = split["extracted"]["delay_ns"]
        checks[c] = {"derated_ns": derated, "latch_ratio": latch,
                     "error_pct": 100 * (derated / extracted - 1)}
    return checks


def offset_cost(points, pair_sigmas, limit_fj):
    """What the energy row would cost in offset: the least energy at ff of each pair area at
    round 1's L, carried on a straight line to LIMIT_FJ, and the pair's sigma there from
    sigma^2 = a / area + b through the measured pairs."""
    least = {}
    for p in points:
        if p["knobs"]["in_l"] != INPUT_L or not p["corners"].get("ff", {}).get("energy_fj"):
            continue
        area = p["knobs"]["area"]
        least[area] = min(least.get(area, float("inf")), p["corners"]["ff"]["energy_fj"])
    areas = sorted(least)
    if len(areas) < 2:
        raise front.FrontError("the front has fewer than two pair areas with an energy at ff")
    mean_a = sum(areas) / len(areas)
    mean_e = sum(least[a] for a in areas) / len(areas)
    slope = (sum((a - mean_a) * (least[a] - mean_e) for a in areas)
             / sum((a - mean_a) ** 2 for a in areas))
    area_at_limit = mean_a + (limit_fj - mean_e) / slope if slope > 0 else float("inf")

    # sigma^2 = a / area + b, least squares through the pairs at round 1's L
    measured = {float(k.split()[0]): v["sigma_mv"] for k, v in pair_sigmas.items()
                if float(k.split()[1]) == INPUT_L}
    xs = [1 / a for a in measured]
    ys = [s ** 2 for s in measured.values()]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    a = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    b = mean_y - a * mean_x
    sigma = (a / area_at_limit + b) ** 0.5 if area_at_limit > 0 and a / area_at_limit + b > 0 else float("inf")
    return {"least_ff_fj": {f"{k:g}": v for k, v in least.items()}, "slope_fj": slope / 10,
            "area_at_limit": area_at_limit, "sigma_at_limit_mv": sigma, "fit": {"a": a, "b": b}}


def energy_attempts(points, calibration, jobs):
    """Three combined attempts on the energy row: the lightest point at ff of each pair area at
    round 1's L, whatever its other rules."""
    found = {}
    for area in front.KNOBS["area"]:
        own = [p for p in points if p["knobs"]["area"] == area and p["knobs"]["in_l"] == INPUT_L
               and "energy_fj" in p["corners"].get("ff", {})]
        if own:
            found[f"lightest_x{area:g}"] = front.least_energy(own)
    missing = [p for p in found.values() if "tt" not in p["corners"]]
    if missing:
        front.evaluate(missing, ("tt",), calibration, pool_map, jobs)
    return {name: {"about": f"pair area x{p['knobs']['area']:g}: " + report.knob_text(p["knobs"]),
                   "knobs": p["knobs"], "corners": p["corners"], "derated_ss_ns": p.get("derated_ss_ns"),
                   "misses": p["misses"]}
            for name, p in found.items()}


def latch_variance(lin_w, model, corner):
    """The latch inputs' offset variance referred to the input, mV^2."""
    sigma = model["avt_mv_um"] / (lin_w * model["lin_l"]) ** 0.5
    return (sigma / model["gain"][corner]) ** 2


def carried_sigma(tried, candidate, pairs, model):
    """The sigma at each corner that the samples of the point TRIED predict for CANDIDATE: the
    latch inputs' share by Pelgrom over their width, the pair's by the ratio of the two pairs'
    sigmas at tt with round 1's latch inputs taken out."""
    point, measured = tried
    base = model["lin_w"]

    def pair_only(key):
        return pairs[key]["sigma_mv"] ** 2 - latch_variance(base, model, "tt")

    scale = pair_only(front.pair_key(candidate["knobs"])) / pair_only(front.pair_key(point["knobs"]))
    carried = {}
    for corner, figures in measured.items():
        own = figures["sigma_mv"] ** 2 - latch_variance(point["knobs"]["lin_w"], model, corner)
        carried[corner] = (own * scale + latch_variance(candidate["knobs"]["lin_w"], model, corner)) ** 0.5
    return carried


def library_limit(row, key="max"):
    """A limit of the library's sign-off, which a point may not ease."""
    rows = {entry["name"]: entry for entry in tomllib.loads(LIBRARY.read_text()).get("spec", [])}
    try:
        return rows[row][key]
    except KeyError:
        raise spice.SpiceError(f"{LIBRARY} has no {key} of the row {row}") from None


def latch_budget(spec, final):
    """Round 1's latch and its delay model at each corner, from which the front works out the
    tau that each point's delay margin leaves the library's latch."""
    budget = {"delay_limit_ns": spec["delay_ns"], "rounding_ps": LATCH_ROUNDING_PS,
              "typed_ps": library_limit("lat_tau")}
    for c in spice.CORNERS:
        bias, model = final["figures"][c]["bias"], final["delays"][c]
        vdd = spice.corner(c)[1]
        budget[c] = {"tau_ps": bias["c_latch_ff"] / bias["gm_latch_s"] * 1e-3,
                     "log": math.log(vdd / 2 / model["dv0"])}
    return budget


def least_missing(tries):
    """The tried point whose worst corner's sigma is least; ties go to the first tried."""
    return min(tries, key=lambda tried: max(o["sigma_mv"] for o in tried["offset"].values()))


def round_two(spec, base, vths, jobs, latch_model, budget):
    """The front over the knobs moved together, the point it chooses and that point's checks."""
    calibration = first_layout.load()
    first = with_clock_pair(calibration["sizes"])
    first_box = box.drawn_box(first, RUNS / "box" / "first")
    say(f"round 2: the first layout's box {first_box[0]:.3f} x {first_box[1]:.3f} um")
    pairs = pair_offsets(base, jobs)

    def boxes(many):
        return pool_map(lambda k, s: box.predict(s, first, first_box, RUNS / "box" / f"point_{k}").area,
                        list(enumerate(many)), jobs)

    points, fronts = front.sweep(base, calibration, {k: v["sigma_mv"] for k, v in pairs.items()}, boxes,
                                 pool_map, jobs, say, budget)

    # the first ranked point that also holds its offset over POINT_SAMPLES at every corner;
    # after a miss, skip the points that the missed one's samples predict over the rule
    tries, skipped, last = [], [], None
    for candidate in front.ranked(points):
        if len(tries) == POINT_TRIES:
            break
        if last:
            predicted = carried_sigma(last, candidate, pairs, latch_model)
            if max(predicted.values()) > front.SIGMA_MV:
                skipped.append({"name": candidate["name"], "predicted_mv": predicted})
                continue
        say(f"round 2: point {candidate['name']}, {POINT_SAMPLES} samples at each corner")
        checked = {c: slim_offset(offsets(candidate["sizes"], c, POINT_SAMPLES, jobs, "point"))
                   for c in spice.CORNERS}
        misses = [f"sigma {o['sigma_mv']:.3f} mV at {c}" for c, o in checked.items() if o["sigma_mv"] > front.SIGMA_MV]
        misses += [f"{o['agree_over']} samples disagree at {c}" for c, o in checked.items() if o["agree_over"]]
        tries.append({"name": candidate["name"], "offset": checked, "misses": misses})
        if not misses:
            break
        last = (candidate, checked)
    # failing every try, the point that misses the offset rule by the least
    if not tries:
        raise front.FrontError("the front ranks no point to try")
    held = not tries[-1]["misses"]
    picked = tries[-1] if held else least_missing(tries)
    chosen = next(p for p in points if p["name"] == picked["name"])
    aim_met = not chosen["misses"] and held
    missed = ", ".join(chosen["misses"] + picked["misses"]) or "none"
    say(f"round 2: chose {chosen['name']}, rules missed: {missed}")

    record = front.record(points, fronts, chosen, aim_met, calibration,
                          {k: v["sigma_mv"] for k, v in pairs.items()})
    record["first_layout"] = {"generated_by": calibration["generated_by"], "split": calibration["split"],
                              "latch": calibration["latch"], "check": derating_check(calibration),
                              "box_um": list(first_box)}
    record["pairs"] = pairs
    point = {"offset": picked["offset"], "offset_held": held, "tries": tries, "skipped": skipped,
             "latch_budget": budget,
             "energy_attempts": energy_attempts(points, calibration, jobs),
             "offset_cost": offset_cost(points, pairs, spec["energy_fj"])}
    return chosen["sizes"], record, point


# report

def record(spec, sizes, vths, avts, pair, latch, latch_sweep, tail, final, tried, mirror_limits, floors, seconds):
    """The study's whole record, as sizes.json keeps it."""
    corners = list(spice.CORNERS)
    figures, gains = final["figures"], final["gains"]
    gain_corner, gain = models.worst({c: {"gain": g} for c, g in gains.items()}, "gain", highest=False)
    avt_in, avt_lin = pair["avt_input_mv_um"], latch["avt_latch_mv_um"]
    pair_sigma = models.pelgrom_sigma(avt_in, sizes["in_w"] * INPUT_FINGERS * sizes["in_l"])
    latch_sigma = models.pelgrom_sigma(avt_lin, sizes["lin_w"] * sizes["lin_l"])
    return {
        "made_by": "make sizing (sizing/study.py)", "commit": commit(), "seconds": seconds,
        "specification": spec,
        "choices": {"latch_share": LATCH_SHARE, "input_l": INPUT_L, "input_pattern": INPUT_PATTERN,
                    "limiter_l": LIMITER_L, "floor_margin": FLOOR_MARGIN, "margin_aim": MARGIN_AIM,
                    "tail_xs": TAIL_XS},
        "offset": {**{k: v for k, v in pair.items() if k != "in_w"}, **latch,
                   "gain_final": gains, "gain_final_least": [gain_corner, gain],
                   "gain_delay_model": {c: d["gain"] for c, d in final["delays"].items()},
                   "latch_sigma_mv": latch_sigma, "pair_sigma_mv": pair_sigma,
                   "predicted_sigma_mv": {c: (pair_sigma ** 2 + (latch_sigma / g) ** 2) ** 0.5
                                          for c, g in gains.items()}},
        "pair_p": {"dev": "pfet_01v8_lvt", "w": sizes["in_w"], "l": sizes["in_l"], "pattern": INPUT_PATTERN, "dummies": 1},
        "sizes": sizes,
        "latch_sweep": {f"{w:g}": {k: r[k] for k in ("delay_ns", "energy_fj")} for w, r in latch_sweep.items()},
        "attempts": tried, "unmet": tail["unmet"],
        "tail": {"picked": tail["picked"], "picked_for": tail["picked_for"], "aim_met": tail["aim_met"],
                 "sweep": {f"{x:g}": {c: {k: r[c][k] for k in ("delay_ns", "energy_fj", "energy_conv_fj", "saving_pct")}
                                      for c in r} for x, r in tail["sweep"].items()},
                 "margins": {f"{x:g}": m for x, m in tail["margins"].items()}},
        "floor": {f"{c} {a:g} {b:g}": v for (c, a, b), v in floors.items()},
        "headroom_v": final["headroom"], "eq7_pct": final["eq7"], "mirrors": mirror_limits,
        "corners": {c: {"tran": figures[c]["tran"], "bias": figures[c]["bias"], "cv": figures[c]["cv"],
                        "energy": final["energy"][c], "delay_model": final["delays"][c]} for c in corners},
        "devices": {"vth": devices.keyed_by_text(vths), "avt": devices.keyed_by_text(avts),
                    "vth_current_a_per_square": devices.VTH_CURRENT_A_PER_SQUARE, "vth_width_um": devices.WIDTH_UM},
    }


def committed(result, vths, avts):
    """sizes.json's form of RESULT, with the short form's figures taken from the same runs."""
    sizes = result["sizes"]
    figures = sizing_sizes.short_form(sizes, result["pair_p"]["dev"], vths, avts, result["corners"]["tt"]["tran"])
    return sizing_sizes.written(result, f"{result['made_by']} on commit {result['commit']}",
                                sizing_sizes.recorded(figures))


def study(jobs=2, reuse_devices=False):
    started = time.time()
    spec = specification()

    vths, avts = device_table(jobs, reuse_devices)
    say("mirror limits")
    mirror_limits = mirrors.limits(avts, jobs=jobs, runs=RUNS / "mirrors")
    pair = input_pair(spec, avts)
    floors, sizes = floor(vths, pair)

    sizes["lin_w"], latch, latch_sweep = latch_inputs(spec, sizes, avts, jobs)
    tail = tail_width(spec, sizes, jobs)
    sizes["tail_x"] = tail["picked"]
    tried = attempts(sizes, tail["unmet"], pair, jobs)

    first_final = chosen(sizes, vths, jobs, {c: tail["sweep"][tail["picked"]][c] for c in ("ss", "ff")})

    # round 2 moves the knobs together from round 1's choice
    latch_model = {"avt_mv_um": latch["avt_latch_mv_um"], "lin_l": sizes["lin_l"], "lin_w": sizes["lin_w"],
                   "gain": latch["gain_first"]}
    round_one = dict(sizes)
    sizes, front_record, point = round_two(spec, sizes, vths, jobs, latch_model,
                                           latch_budget(spec, first_final))
    final = first_final if sizes == round_one else chosen(sizes, vths, jobs, {})
    point["derated_ns"] = {c: front.derated(final["figures"][c]["tran"], first_layout.load(), c,
                                            front_record["points"][front_record["chosen"]]["knobs"]["latch"])
                           for c in spice.CORNERS}

    result = record(spec, sizes, vths, avts, pair, latch, latch_sweep, tail, final, tried, mirror_limits, floors,
                    round(time.time() - started))
    result["front"], result["point"] = front_record, point
    front.plot(front_record, FIGURE)
    generated_by = f"{result['made_by']} on commit {result['commit']}"
    front.write_record(front_record, generated_by)

    # sizes.json keeps the front without its points, which sizing/front.json holds
    kept = dict(result, front=dict({k: v for k, v in front_record.items() if k != "points"},
                                   record=str(front.RECORD.relative_to(ROOT))))
    sizing_sizes.write(committed(kept, vths, avts), SIZES)
    say(f"wrote {SIZES.relative_to(ROOT)}, {front.RECORD.relative_to(ROOT)} and {FIGURE.relative_to(ROOT)} "
        f"in {result['seconds']} s")
    return result


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing.study", description=__doc__.strip())
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time")
    parser.add_argument("--reuse-devices", action="store_true", help="take the device table of an earlier run")
    args = parser.parse_args(argv)
    try:
        result = study(args.jobs, args.reuse_devices)
        report.write(result, DOC)
        say(f"wrote the tables of {DOC.relative_to(ROOT)}")
    except (spice.SpiceError, models.ModelError, avt.AvtError, sizing_sizes.SizesError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
