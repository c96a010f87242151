"""The sizing study of dtcomp."""

import argparse
import json
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from sizing import avt, core, devices, mirrors, models, report, spice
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
                                      clk_n_w=0.42, clk_p_w=0.84)},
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
        "headroom": {c: models.headroom(spice.corner(c)[1], core.VCM, vth(vths, "pfet_01v8_lvt", c, INPUT_L),
                                        spice.corner(c)[1] - b["cs_v"]) for c, b in biases.items()},
        "eq7": {c: models.eq7(vth(vths, "pfet_01v8_lvt", c, LIMITER_L), spice.corner(c)[1])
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


# report

def record(spec, sizes, vths, avts, pair, latch, latch_sweep, tail, final, tried, mirror_limits, floors, seconds):
    """The study's whole record, as sizes.json keeps it."""
    corners = list(spice.CORNERS)
    figures, gains = final["figures"], final["gains"]
    gain_corner, gain = models.worst({c: {"gain": g} for c, g in gains.items()}, "gain", highest=False)
    avt_in, avt_lin = pair["avt_input_mv_um"], latch["avt_latch_mv_um"]
    pair_sigma = models.pelgrom_sigma(avt_in, sizes["in_w"] * INPUT_FINGERS * INPUT_L)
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
        "pair_p": {"dev": "pfet_01v8_lvt", "w": sizes["in_w"], "l": INPUT_L, "pattern": INPUT_PATTERN, "dummies": 1},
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
    final = chosen(sizes, vths, jobs, {c: tail["sweep"][tail["picked"]][c] for c in ("ss", "ff")})
    tried = attempts(sizes, tail["unmet"], pair, jobs)

    result = record(spec, sizes, vths, avts, pair, latch, latch_sweep, tail, final, tried, mirror_limits, floors,
                    round(time.time() - started))
    sizing_sizes.write(committed(result, vths, avts), SIZES)
    say(f"wrote {SIZES.relative_to(ROOT)} in {result['seconds']} s")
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
