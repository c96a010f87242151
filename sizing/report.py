"""Tables of the sizing study for doc/study.md."""

from pathlib import Path

from sizing import spice

BEGIN = "<!-- tables written by make sizing (sizing/study.py): begin -->"
END = "<!-- tables written by make sizing (sizing/study.py): end -->"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def f(value, digits=3):
    return f"{value:.{digits}f}"


def device_tables(result):
    vth = result["devices"]["vth"]
    corners = list(spice.ALL_CORNERS)
    parts = []
    for device, by_corner in vth.items():
        lengths = list(next(iter(by_corner.values())))
        rows = [[l] + [f"{f(by_corner[c][l]['cc'])} / {f(by_corner[c][l]['bsim'])}" for c in corners]
                for l in lengths]
        parts.append(f"`{device}`, |Vth| in V, constant current / BSIM:\n\n" + table(["L, um"] + corners, rows))
    avt = result["devices"]["avt"]
    rows = [[d, l, f(e["sigma_mv"]), f(e["avt_mv_um"])] for d, by in avt.items() for l, e in by.items()]
    parts.append("Avt of a device pair, W = 2 um, tt, 40 samples:\n\n"
                 + table(["device", "L, um", "sigma, mV", "Avt, mV um"], rows))
    return parts


def offset_table(result):
    o, p, s = result["offset"], result["pair_p"], result["sizes"]
    rows = [
        ["offset sigma row", f"{result['specification']['offset_sigma_mv']} mV"],
        ["latch share of the variance", f"{result['choices']['latch_share']:.0%}"],
        ["input pair's limit (row `pair_p_sigma`)", f"{f(o['pair_sigma_limit_mv'])} mV"],
        ["sized for, one standard error of 40 samples below", f"{f(o['pair_sigma_design_mv'])} mV"],
        ["Avt of `pfet_01v8_lvt` at L = 0.35 um", f"{f(o['avt_input_mv_um'])} mV um"],
        ["W L of one input device", f"{f(o['pair_area_um2'], 2)} um2"],
        ["input pair", f"`{p['dev']}`, {p['pattern']}, 16 fingers of {p['w']} x {p['l']} um a device"],
        ["least pre-amp gain at the latch, first tail (run `gain_*`)",
         ", ".join(f"{c} {f(g, 2)}" for c, g in o["gain_first"].items())],
        ["latch inputs' limit (row `pair_n_sigma`)", f"{f(o['latch_sigma_limit_mv'])} mV"],
        ["W L of one latch input", f"{f(o['latch_area_um2'], 2)} um2, least W {o['latch_least_w_um']} um"],
        ["latch inputs", f"`nfet_01v8_lvt`, {s['lin_w']} x {s['lin_l']} um"],
        ["gain at the chosen size, measured (runs `gain_chosen_*`)",
         ", ".join(f"{c} {f(g, 2)}" for c, g in o["gain_final"].items())],
        ["gain at the chosen size, delay model",
         ", ".join(f"{c} {f(g, 2)}" for c, g in o["gain_delay_model"].items())],
        ["predicted sigma: pair with the latch inputs over the measured gain",
         ", ".join(f"{c} {f(v)} mV" for c, v in o["predicted_sigma_mv"].items())],
    ]
    return table(["step", "value"], rows)


def floor_tables(result):
    floor = result["floor"]
    corners = list(spice.ALL_CORNERS)
    lim = result["choices"]["limiter_l"]
    lin = result["sizes"]["lin_l"]
    lengths = sorted({float(key.split()[2]) for key in floor})

    def cell(corner, a, b):
        entry = floor[f"{corner} {a:g} {b:g}"]
        return f"{f(entry['vdd_min'])} ({entry['margin_pct']:+.0f} %)"

    by_latch = [[l] + [cell(c, lim, l) for c in corners] for l in lengths]
    by_limiter = [[l] + [cell(c, l, lin) for c in corners] for l in lengths]
    head = ["corner: " + ", ".join(f"{c} {spice.corner(c)[1]:g} V {spice.corner(c)[2]:g} C" for c in corners)]
    rest = table(["figure"] + corners,
                 [["headroom of the input pair, V"] + [f(result["headroom_v"][c]) for c in corners],
                  [f"eq. 7, limiter L = {lim:g} um, %"] + [f(result["eq7_pct"][c], 1) for c in corners]])
    return [
        f"VDD_min in V and its margin to the corner's VDD, limiter L = {lim:g} um, by latch input L:\n\n"
        + table(["latch input L, um"] + corners, by_latch),
        f"The same with the latch input L = {lin:g} um, by limiter L:\n\n"
        + table(["limiter L, um"] + corners, by_limiter),
        head[0],
        "Headroom at the chosen size and eq. 7's reduction, abs(Vthp) / VDD of the limiter:\n\n" + rest,
    ]


def corner_tables(result):
    spec = result["specification"]
    corners = list(result["corners"])
    rows = []
    for c in corners:
        t = result["corners"][c]["tran"]
        p = t["parts_fj"]
        rows.append([c, f(t["delay_ns"]), f(t["delay_conv_ns"]), f(t["energy_fj"], 1), f(t["energy_conv_fj"], 1),
                     f(t["saving_pct"], 1), f(p["vpre"], 1), f(p["vclk"], 1), f(p["vlat"], 1), f(p["vout"], 1),
                     f(result["headroom_v"][c])])
    bench = table(["corner", "delay, ns", "conv., ns", "energy, fJ", "conv., fJ", "saving, %", "pre-amp, fJ",
                   "clock, fJ", "latch, fJ", "outputs, fJ", "headroom, V"], rows)
    rows = []
    for c in corners:
        e = result["corners"][c]["energy"]
        rows.append([c, f(e["vthp"]), f(e["c_single_ff"], 1), f(e["c_removed_ff"], 1), f(e["eq5_fj"], 1),
                     f(e["eq6_fj"], 1), f(e["eq7_pct"], 1), f(e["pre_lim_fj"], 1), f(e["pre_conv_fj"], 1),
                     f(e["predicted_saving_pct"], 1), f(e["saving_pct"], 1), f(e["model_ratio"], 3),
                     f(e["model_ratio_single_c"], 2), f(e["vdd"] - result["corners"][c]["tran"]["o1_end_v"])])
    energy = table(["corner", "abs(Vthp), V", "C at 0 V, fF", "C removed, fF", "eq. 5, fJ", "eq. 6, fJ",
                    "eq. 7, %", "pre-amp, fJ", "conv. pre-amp, fJ", "predicted saving, %", "saving, %",
                    "model_ratio", "with C at 0 V", "VDD - O1 at the end, V"], rows)
    rows = []
    for c in corners:
        d = result["corners"][c]["delay_model"]
        bench_ns = result["corners"][c]["tran"]["delay_ns"]
        rows.append([c] + [f(d[k] * 1e9) for k in ("t_clock", "t_charge", "t_fall", "t_latch", "t_out", "total")]
                    + [f(bench_ns), f"{100 * (d['total'] * 1e9 / bench_ns - 1):+.0f} %"])
    delay = table(["corner", "t_clock", "t_charge", "t_fall", "t_latch", "t_out", "model, ns", "bench, ns",
                   "model - bench"], rows)
    limits = (f"Limits of the specification: delay {spec['delay_ns']} ns, energy {spec['energy_fj']} fJ, "
              f"saving {spec['saving_pct']} %, model_ratio {spec['model_ratio'][0]} .. {spec['model_ratio'][1]}.")
    return [limits, bench, energy, delay]


def model_bench_table(result):
    """The models' delay and energies beside the core's tran figures, which the tran
    testbench reads alike on the schematics."""
    rows = []
    for c in ("tt", "ss", "ff"):
        entry = result["corners"][c]
        t, e = entry["tran"], entry["energy"]
        model_delay = entry["delay_model"]["total"] * 1e9
        model_lim = e["eq5_fj"] + e["other_conv_fj"]
        model_conv = e["eq6_fj"] + e["other_conv_fj"]
        rows.append([c, f(model_delay), f(t["delay_ns"]), gap(model_delay, t["delay_ns"]),
                     f(model_lim, 1), f(t["energy_fj"], 1), gap(model_lim, t["energy_fj"]),
                     f(model_conv, 1), f(t["energy_conv_fj"], 1), gap(model_conv, t["energy_conv_fj"]),
                     f(e["predicted_saving_pct"], 1), f(t["saving_pct"], 1)])
    return table(["corner", "delay model, ns", "bench, ns", "gap", "energy model, fJ", "bench, fJ", "gap",
                  "conv. model, fJ", "conv. bench, fJ", "gap", "saving model, %", "saving bench, %"], rows)


def gap(model, bench):
    return f"{100 * (model / bench - 1):+.0f} %"


def tail_table(result):
    rows = []
    for x, by in result["tail"]["sweep"].items():
        m = result["tail"]["margins"][x]
        rows.append([x, f(by["ss"]["delay_ns"]), f"{100 * m['delay']:+.0f} %", f(by["ff"]["energy_fj"], 1),
                     f"{100 * m['energy']:+.0f} %", f(by["ff"]["saving_pct"], 1)])
    return table(["X, um", "delay at ss, ns", "margin", "energy at ff, fJ", "margin", "saving at ff, %"], rows)


def attempt_table(result):
    rows = []
    for name, a in result["attempts"].items():
        ss, ff = a["ss"], a["ff"]
        rows.append([name, a["about"],
                     "no decision in time" if "missed" in ss else f(ss["delay_ns"]),
                     "no decision in time" if "missed" in ff else f(ff["energy_fj"], 1),
                     "no decision in time" if "missed" in ff else f(ff["saving_pct"], 1)])
    if not rows:
        return "Every row was met by a tail width, so no attempt was run."
    return table(["attempt", "change from the chosen size", "delay at ss, ns", "energy at ff, fJ",
                  "saving at ff, %"], rows)


def mirror_tables(result):
    m = result["mirrors"]
    rows = []
    for cell, c in m["cells"].items():
        rows.append([f"`{cell}`", c["model"], f"{c['fingers_reference']} / {c['fingers_output']} x {c['w']:g} x {c['l']:g}",
                     f"{f(c['area_reference_um2'], 2)} / {f(c['area_output_um2'], 2)}", f"{c['iref_a'] * 1e6:g}",
                     f(c["avt_mv_um"]), f(c["gm_id"], 2), f(c["sigma_pct"], 2),
                     f"{c['sigma_limit_pct']:g} (`{c['sigma_row']}`)", f"+-{c['ratio_limit_pct']:g} (`{c['ratio_row']}`)"])
    limits = table(["cell", "device", "fingers R / O x W x L, um", "gate area R / O, um2", "Iref, uA",
                    "Avt, mV um", "gm/Id, 1/V", "predicted sigma, %", "sigma limit, %", "ratio limit, %"], rows)
    b = m["bias_mirror"]
    bias = (f"`{b['cell']}` with fingers of {b['w']:g} x {b['l']:g} um at the same current density "
            f"({b['iref_a'] * 1e6:.2f} uA in the reference) is predicted at {f(b['sigma_at_w_pct'], 2)} %, "
            f"for an aim of {b['sigma_pct']:g} %.")
    head = (f"{m['corner']}, {m['current_density_a_per_um'] * 1e6:g} uA per um of reference width, "
            f"limit = prediction x (1 + {m['standard_errors']} x {f(m['sample_error'])}) for {m['samples']} samples:")
    return [head, limits, bias]


def size_table(result):
    s = result["sizes"]
    rows = [
        ["M3, M4 input pair", "pfet_01v8_lvt", f"{s['in_fingers']} x {s['in_w']}", s["in_l"]],
        ["M5 clocked tail", "pfet_01v8_lvt", f"{2 * s['tail_x']:g} (conventional: {s['tail_x']:g})", s["tail_l"]],
        ["M14, M15 limiters", "pfet_01v8_lvt", f"{s['tail_x']:g} each", s["lim_l"]],
        ["M6, M7 O1 resets", "nfet_01v8", s["rst_w"], s["rst_l"]],
        ["latch inputs", "nfet_01v8_lvt", s["lin_w"], s["lin_l"]],
        ["latch NMOS", "nfet_01v8_lvt", s["xn_w"], s["xn_l"]],
        ["latch PMOS", "pfet_01v8_lvt", s["xp_w"], s["xp_l"]],
        ["latch resets", "pfet_01v8", s["lrst_w"], s["lrst_l"]],
        ["output inverters", "nfet_01v8 / pfet_01v8", f"{s['inv_n_w']} / {s['inv_p_w']}", s["inv_l"]],
        ["clock inverter CK1 (CLK to CLKB)", "nfet_01v8 / pfet_01v8", f"{s['clk1_n_w']} / {s['clk1_p_w']}", s["inv_l"]],
        ["clock inverter CK2 (CLKB to CLKD)", "nfet_01v8 / pfet_01v8", f"{s['clk2_n_w']} / {s['clk2_p_w']}", s["inv_l"]],
    ]
    return table(["device", "flavour", "W, um", "L, um"], rows)


def knob_text(knobs):
    ck1, ck2 = knobs["ck1"], knobs["ck2"]
    return (f"X {knobs['tail_x']:g}, lim. L {knobs['lim_l']:g}, latch x{knobs['latch']}, lat. in. {knobs['lin_w']:g}, "
            f"rst. {knobs['rst_w']:g}, CK1 {ck1[0]:g}/{ck1[1]:g}, CK2 {ck2[0]:g}/{ck2[1]:g}")


def figure_or_none(figures, key, digits=3):
    if not figures or "missed" in figures or key not in figures:
        return "none"
    return f(figures[key], digits)


def calibration_table(result):
    cal = result["front"]["first_layout"]
    rows = []
    for c in ("tt", "ss", "ff"):
        split = cal["split"][c]
        sch, ext = split["schematic"], split["extracted"]
        check = cal["check"][c]
        rows.append([c, f(sch["t_dv0_ns"]), f(ext["t_dv0_ns"]), f(ext["t_dv0_ns"] / sch["t_dv0_ns"], 2),
                     f(sch["t_regen_ns"]), f(ext["t_regen_ns"]), f(check["latch_ratio"], 2),
                     f(check["derated_ns"]), f(ext["delay_ns"]), f"{check['error_pct']:+.1f} %"])
    head = ["corner", "t_dv0 sch., ns", "t_dv0 ext., ns", "ratio", "t_regen sch., ns", "t_regen ext., ns",
            "lat's tau ratio", "derated, ns", "extracted, ns", "error"]
    latch_rows = [[f"`{cell}`", entry["scale"]] + [f(entry[c]["extracted_ps"] / entry[c]["schematic_ps"], 2)
                                                    for c in ("tt", "ss", "ff")]
                  for cell, entry in cal["latch"].items()]
    return [f"From `sizing/first_layout.json` ({cal['generated_by']}):", table(head, rows),
            table(["latch", "scale", "tau ratio tt", "ss", "ff"], latch_rows)]


def pair_sigma_table(result):
    rows = [[key.split()[0], key.split()[1], entry["in_w"], entry["samples"], f(entry["mean_mv"]),
             f(entry["sigma_mv"]), f(entry["agree_worst_mv"], 2)]
            for key, entry in result["front"]["pairs"].items()]
    return table(["pair area", "L, um", "W a finger, um", "samples", "mean, mV", "sigma, mV", "worst agreement, mV"],
                 rows)


def front_table(result):
    record = result["front"]
    points = record["points"]
    rows = []
    for key, names in record["fronts"].items():
        for name in names:
            p = points[name]
            ss, ff, tt = p["corners"].get("ss"), p["corners"].get("ff"), p["corners"].get("tt")
            rows.append([key.split()[0], key.split()[1], knob_text(p["knobs"]),
                         figure_or_none(ss, "delay_ns"), f(p["derated_ss_ns"]), figure_or_none(ff, "energy_fj", 1),
                         figure_or_none(tt, "saving_pct", 1), figure_or_none(ss, "saving_pct", 1),
                         figure_or_none(ff, "saving_pct", 1),
                         "none" if p["area_um2"] is None else f(p["area_um2"], 1),
                         "; ".join(p["misses"]) or "none"])
    return table(["pair area", "L, um", "other knobs, um", "ss delay, ns", "derated, ns", "ff energy, fJ",
                  "saving tt, %", "ss, %", "ff, %", "box, um2", "rules missed"], rows)


def point_tables(result):
    point = result["point"]
    record = result["front"]
    chosen = record["points"][record["chosen"]]
    rows = []
    for c in ("tt", "ss", "ff"):
        t = result["corners"][c]["tran"]
        o = point["offset"][c]
        rows.append([c, f(t["delay_ns"]), f(point["derated_ns"][c]), f(t["energy_fj"], 1), f(t["saving_pct"], 1),
                     o["samples"], f(o["mean_mv"]), f(o["sigma_mv"]), f(o["agree_worst_mv"], 2), o["agree_over"]])
    tried = next(t for t in point["tries"] if t["name"] == record["chosen"])
    missed = chosen["misses"] + tried["misses"]
    text = (f"The chosen point: pair area x{chosen['knobs']['area']:g} at L = {chosen['knobs']['in_l']:g} um, "
            f"{knob_text(chosen['knobs'])}; predicted box {f(chosen['area_um2'], 1)} um2. "
            + ("It meets every rule of the point." if not missed else
               f"Rules of the point that it misses: {'; '.join(missed)}."))
    return [text, table(["corner", "delay, ns", "derated, ns", "energy, fJ", "saving, %", "samples", "mean, mV",
                         "sigma, mV", "worst agreement, mV", "over 0.5 mV"], rows)]


def energy_attempt_table(result):
    rows = []
    for name, a in result["point"]["energy_attempts"].items():
        cells = [name, a["about"]]
        for c in ("tt", "ss", "ff"):
            figures = a["corners"].get(c)
            cells.append(figure_or_none(figures, "energy_fj", 1))
        cells += [f(a["derated_ss_ns"]) if a["derated_ss_ns"] else "none", "; ".join(a["misses"]) or "none"]
        rows.append(cells)
    cost = result["point"]["offset_cost"]
    text = (f"The least energy at ff of each pair area falls by {f(cost['slope_fj'], 1)} fJ for each tenth of the "
            f"present gate area taken off; 200 fJ at ff would need a pair area of x{cost['area_at_limit']:.2f}, "
            f"where the pair's sigma scales to about {f(cost['sigma_at_limit_mv'], 2)} mV at tt.")
    return [table(["attempt", "what moved together", "energy tt, fJ", "ss, fJ", "ff, fJ", "derated ss delay, ns",
                   "rules missed"], rows), text]


def tables(result):
    parts = [f"Made by `make sizing` on commit {result['commit']} in {result['seconds']} s; the ngspice runs "
             f"are under `build/sizing/`, the sizes and figures in `sizing/sizes.json`.",
             "### Sizes", size_table(result),
             "### Offset to W/L", offset_table(result),
             "### Supply floor", *floor_tables(result),
             "### Tail width", tail_table(result),
             "### The chosen size at the three corners", *corner_tables(result),
             "### Models against the bench", model_bench_table(result),
             "### Attempts on the unmet rows", attempt_table(result),
             "### Round 2: the first layout's ratios", *calibration_table(result),
             "### Round 2: sigma of each pair", pair_sigma_table(result),
             "### Round 2: the front", front_table(result),
             "### Round 2: the chosen point", *point_tables(result),
             "### Round 2: combined attempts on the energy row", *energy_attempt_table(result),
             "### Mirror limits", *mirror_tables(result),
             "### Device table", *device_tables(result)]
    return "\n\n".join(parts)


def write(result, path):
    """Put the tables between the markers of PATH, which must hold them once each."""
    path = Path(path)
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise spice.SpiceError(f"{path}: the table markers are missing or out of order")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + BEGIN + "\n\n" + tables(result) + "\n\n" + END + tail)
