"""Plain schematic of the comparator core."""

from sizing import spice

PERIOD_NS = 10.0
VCM = 0.6
LOAD_F = 10e-15
EDGE_PS = 20
STRIP_UM = 0.29
SUPPLIES = ("vclk", "vpre", "vlat", "vout")

# The latch nodes' split of the delay, as the tran testbench takes it
DV0_V = 0.02

# A first cut of every size, um; the study replaces the pre-amp's and the knobs' values.
# Each latch device is one unit of two fingers of at least 0.42 um, the least that
# megro::xlatch draws.
DEFAULT_SIZES = {
    "in_w": 4.0, "in_l": 1.0, "in_fingers": 4,
    "tail_x": 4.0, "tail_l": 0.35, "lim_l": 0.5,
    "rst_w": 1.0, "rst_l": 0.15,
    "lin_w": 2.0, "lin_l": 0.5,
    "xn_w": 1.0, "xn_l": 0.15, "xp_w": 0.84, "xp_l": 0.35,
    "lrst_w": 0.42, "lrst_l": 0.15,
    "inv_n_w": 0.42, "inv_p_w": 0.84, "inv_l": 0.15,
    "clk1_n_w": 1.0, "clk1_p_w": 2.0, "clk2_n_w": 1.0, "clk2_p_w": 2.0,
}

# The flavour of each gate length of the core
LENGTH_DEVICES = (
    ("in_l", "pfet_01v8_lvt"), ("tail_l", "pfet_01v8_lvt"), ("lim_l", "pfet_01v8_lvt"),
    ("xp_l", "pfet_01v8_lvt"), ("lin_l", "nfet_01v8_lvt"), ("xn_l", "nfet_01v8_lvt"),
    ("rst_l", "nfet_01v8"), ("lrst_l", "pfet_01v8"), ("inv_l", "nfet_01v8"), ("inv_l", "pfet_01v8"),
)

# The flavour of each width, and the share of it that one drawn finger takes: M5 is 2 tail_x
# wide, and megro::xlatch draws each latch device as two fingers
WIDTH_DEVICES = (
    ("in_w", "pfet_01v8_lvt", 1), ("tail_x", "pfet_01v8_lvt", 1), ("tail_x", "pfet_01v8_lvt", 2),
    ("rst_w", "nfet_01v8", 1), ("lin_w", "nfet_01v8_lvt", 1),
    ("xn_w", "nfet_01v8_lvt", 1), ("xn_w", "nfet_01v8_lvt", 0.5),
    ("xp_w", "pfet_01v8_lvt", 1), ("xp_w", "pfet_01v8_lvt", 0.5),
    ("lrst_w", "pfet_01v8", 1), ("inv_n_w", "nfet_01v8", 1), ("inv_p_w", "pfet_01v8", 1),
    ("clk1_n_w", "nfet_01v8", 1), ("clk1_p_w", "pfet_01v8", 1),
    ("clk2_n_w", "nfet_01v8", 1), ("clk2_p_w", "pfet_01v8", 1),
)


def mos(name, drain, gate, source, body, device, w, l, fingers=1):
    """One kit device as FINGERS instances W wide, each with half a shared strip a side.

    The kit's models take the perimeter with the gate edge (permod = 1), so pd and ps are the
    finger's width and both ends of its half strip, as Magic extracts a megro finger."""
    subckt, _ = spice.device(device)
    finger = w
    area = finger * STRIP_UM / 2
    perimeter = finger + STRIP_UM
    return [f"X{name}_{k} {drain} {gate} {source} {body} {subckt} W={finger:.4g} L={l:.4g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"
            for k in range(1, fingers + 1)]


def inverter(name, out, inp, sizes, n_w, p_w, supply):
    return (mos(f"{name}n", out, inp, "vss", "vss", "nfet_01v8", n_w, sizes["inv_l"])
            + mos(f"{name}p", out, inp, supply, "vdd", "pfet_01v8", p_w, sizes["inv_l"]))


def subcircuit(name, sizes, tail):
    """The core as a subcircuit. The pre-amp outputs o1p, o1m, the latch nodes lp, lm and
    the inverted clock clkb are pins too, and each
    part draws from its own supply pin (vclk, vpre, vlat, vout), so that a bench can split
    the energy; the wells stay on vdd."""
    if tail not in ("limited", "conventional"):
        raise spice.SpiceError(f"tail '{tail}' is not limited or conventional")
    s = sizes
    lines = [f".subckt {name} vdd vss clk inp inn outp outn o1p o1m lp lm clkb {' '.join(SUPPLIES)}"]

    # clock inverters
    lines += inverter("ck1", "clkb", "clk", s, s["clk1_n_w"], s["clk1_p_w"], "vclk")
    lines += inverter("ck2", "clkd", "clkb", s, s["clk2_n_w"], s["clk2_p_w"], "vclk")

    # tail and limiters
    if tail == "limited":
        lines += mos("m14", "t", "o1m", "vpre", "vdd", "pfet_01v8_lvt", s["tail_x"], s["lim_l"])
        lines += mos("m15", "t", "o1p", "vpre", "vdd", "pfet_01v8_lvt", s["tail_x"], s["lim_l"])
        lines += mos("m5", "cs", "clkb", "t", "vdd", "pfet_01v8_lvt", 2 * s["tail_x"], s["tail_l"])
    else:
        lines += mos("m5", "cs", "clkb", "vpre", "vdd", "pfet_01v8_lvt", s["tail_x"], s["tail_l"])

    # input pair and resets
    lines += mos("m3", "o1p", "inp", "cs", "vdd", "pfet_01v8_lvt", s["in_w"], s["in_l"], s["in_fingers"])
    lines += mos("m4", "o1m", "inn", "cs", "vdd", "pfet_01v8_lvt", s["in_w"], s["in_l"], s["in_fingers"])
    lines += mos("m6", "o1p", "clkb", "vss", "vss", "nfet_01v8", s["rst_w"], s["rst_l"])
    lines += mos("m7", "o1m", "clkb", "vss", "vss", "nfet_01v8", s["rst_w"], s["rst_l"])

    # latch: O1-gated inputs in series below the cross-coupled NMOS
    gate = "o1m"
    if s.get("latch_offset_v"):
        gate = "o1m_offset"
        lines.append(f"Vlatch_offset o1m {gate} {s['latch_offset_v']:.6g}")
    lines += mos("mip", "sp", gate, "vss", "vss", "nfet_01v8_lvt", s["lin_w"], s["lin_l"])
    lines += mos("mim", "sm", "o1p", "vss", "vss", "nfet_01v8_lvt", s["lin_w"], s["lin_l"])
    lines += mos("mxnp", "lp", "lm", "sp", "vss", "nfet_01v8_lvt", s["xn_w"], s["xn_l"])
    lines += mos("mxnm", "lm", "lp", "sm", "vss", "nfet_01v8_lvt", s["xn_w"], s["xn_l"])
    lines += mos("mxpp", "lp", "lm", "vlat", "vdd", "pfet_01v8_lvt", s["xp_w"], s["xp_l"])
    lines += mos("mxpm", "lm", "lp", "vlat", "vdd", "pfet_01v8_lvt", s["xp_w"], s["xp_l"])
    lines += mos("mrp", "lp", "clkd", "vlat", "vdd", "pfet_01v8", s["lrst_w"], s["lrst_l"])
    lines += mos("mrm", "lm", "clkd", "vlat", "vdd", "pfet_01v8", s["lrst_w"], s["lrst_l"])

    # output inverters
    lines += inverter("op", "outp", "lp", s, s["inv_n_w"], s["inv_p_w"], "vout")
    lines += inverter("om", "outn", "lm", s, s["inv_n_w"], s["inv_p_w"], "vout")
    lines.append(f".ends {name}")
    return lines


def head(corner, title):
    process, vdd, temp = spice.corner(corner)
    return [f"* {title}", spice.library_line(process), f".temp {temp}", f".param vdd={vdd}"]


def vid_signs(periods):
    """+1, -1, +1, ... one a period."""
    return [1 if k % 2 == 0 else -1 for k in range(periods)]


def tran_deck(sizes, corner, vid_mv=1.0, periods=8):
    """Both tails side by side, each with its own VDD and CLK, Vid alternating each period.

    The run starts in reset from its operating point, so the first period recharges no
    latch node: one period more is run, and the energy is taken over the PERIODS after it."""
    _, vdd, _ = spice.corner(corner)
    period = PERIOD_NS
    lines = head(corner, f"core tran, {corner}, vid {vid_mv:g} mV alternating, {periods} periods")
    lines += subcircuit("core_limited", sizes, "limited")
    lines += subcircuit("core_conventional", sizes, "conventional")

    # inputs: Vid steps at the start of each reset
    points = []
    for k, sign in enumerate(vid_signs(periods + 1)):
        start = k * period
        points += [f"{start if k == 0 else start + 0.01:g}n {sign * vid_mv / 2000:.6g}",
                   f"{start + period:g}n {sign * vid_mv / 2000:.6g}"]
    lines += [f"Vhalf half 0 pwl({' '.join(points)})",
              f"Binp inp 0 V={VCM}+v(half)", f"Binn inn 0 V={VCM}-v(half)"]

    # one block each, own supply and clock
    edge = EDGE_PS / 1000
    for tail, tag in (("limited", "l"), ("conventional", "c")):
        supplies = " ".join(f"{part}{tag}" for part in SUPPLIES)
        lines += [f"Vdd{tag} vdd{tag} 0 {vdd}",
                  f"Vclk{tag} clk{tag} 0 pulse(0 {vdd} {period / 2:g}n {edge:g}n {edge:g}n "
                  f"{period / 2 - edge:g}n {period:g}n)",
                  f"X{tag} vdd{tag} 0 clk{tag} inp inn outp{tag} outn{tag} o1p{tag} o1m{tag} lp{tag} lm{tag} clkb{tag} {supplies} core_{tail}",
                  *[f"Va{part}{tag} vdd{tag} {part}{tag} 0" for part in SUPPLIES],
                  *[f"Bp{part}{tag} p{part}{tag} 0 V=v(vdd{tag})*i(Va{part}{tag})" for part in SUPPLIES],
                  f"Cp{tag} outp{tag} 0 {LOAD_F:g}", f"Cn{tag} outn{tag} 0 {LOAD_F:g}",
                  f"Bpwr{tag} pwr{tag} 0 V=-v(vdd{tag})*i(Vdd{tag})-v(clk{tag})*i(Vclk{tag})",
                  f"Bpclk{tag} pclkpin{tag} 0 V=-v(clk{tag})*i(Vclk{tag})",
                  f"Bdec{tag} dec{tag} 0 V=v(outp{tag})-v(outn{tag})",
                  f"Bdif{tag} dif{tag} 0 V=abs(v(outp{tag})-v(outn{tag}))"]

    stop = (periods + 1) * period
    lines += [f".tran 5p {stop:g}n", ".control", "run"]
    for tag, label in (("l", "lim"), ("c", "conv")):
        lines.append(f"meas tran energy_{label}_j integ v(pwr{tag}) from={period:g}n to={stop:g}n")
        for part in SUPPLIES + ("clkpin",):
            lines.append(f"meas tran energy_{label}_{part}_j integ v(p{part}{tag}) from={period:g}n to={stop:g}n")
        lines.append(f"let latch_{label} = abs(v(lp{tag}) - v(lm{tag}))")
        for k in range(periods + 1):
            lines.append(f"meas tran delay_{label}_{k}_s trig v(clk{tag}) val={vdd / 2:g} rise={k + 1} "
                         f"targ v(dif{tag}) val={vdd / 2:g} rise={k + 1}")
            sample = (k + 1) * period - 0.1
            lines.append(f"meas tran dec_{label}_{k}_v find v(dec{tag}) at={sample:g}n")

            # split where the latch nodes last leave DV0 apart before the decision
            lines += [f"meas tran edge_{label}_{k}_s when v(clk{tag})={vdd / 2:g} rise={k + 1}",
                      f"meas tran crossed_{label}_{k}_s when v(dif{tag})={vdd / 2:g} rise={k + 1}",
                      f"meas tran split_{label}_{k}_s when latch_{label}={DV0_V:g} rise=last "
                      f"from=$&edge_{label}_{k}_s to=$&crossed_{label}_{k}_s"]
        lines.append(f"meas tran o1_end_{label}_v find v(o1p{tag}) at={stop - 0.1:g}n")
    lines += ["echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_tran(log, corner, vid_mv=1.0, periods=8):
    """Delay, energy and decisions of both tails from a tran run's output."""
    _, vdd, _ = spice.corner(corner)
    out = {}
    for label in ("lim", "conv"):
        delays, before, after = [], [], []
        for k, sign in enumerate(vid_signs(periods + 1)):
            decision = spice.figure(log, f"dec_{label}_{k}_v")
            if abs(decision) < vdd / 2 or (decision > 0) != (sign > 0):
                raise spice.SpiceError(f"{label}: period {k + 1} decided {decision:+.3f} V for Vid "
                                       f"{sign * vid_mv:+g} mV")
            delays.append(spice.figure(log, f"delay_{label}_{k}_s") * 1e9)
            edge, split, crossed = (spice.figure(log, f"{name}_{label}_{k}_s")
                                    for name in ("edge", "split", "crossed"))
            if not edge < split < crossed:
                raise spice.SpiceError(f"{label}: period {k + 1} split at {split * 1e9:.4f} ns, outside "
                                       f"{edge * 1e9:.4f} .. {crossed * 1e9:.4f} ns")
            before.append((split - edge) * 1e9)
            after.append((crossed - split) * 1e9)
        energy = spice.figure(log, f"energy_{label}_j") / periods * 1e15
        if not energy > 0:
            raise spice.SpiceError(f"{label}: energy per comparison {energy} fJ is not positive")
        parts = {part: spice.figure(log, f"energy_{label}_{part}_j") / periods * 1e15
                 for part in SUPPLIES + ("clkpin",)}
        parts["wells"] = energy - sum(parts.values())
        out[label] = {"delay_ns": max(delays), "delays_ns": delays, "energy_fj": energy, "parts_fj": parts,
                      "o1_end_v": spice.figure(log, f"o1_end_{label}_v"),
                      "t_dv0_ns": max(before), "t_regen_ns": max(after)}
    return {
        "delay_ns": out["lim"]["delay_ns"], "delay_conv_ns": out["conv"]["delay_ns"],
        "energy_fj": out["lim"]["energy_fj"], "energy_conv_fj": out["conv"]["energy_fj"],
        "saving_pct": 100 * (1 - out["lim"]["energy_fj"] / out["conv"]["energy_fj"]),
        "delays_ns": out["lim"]["delays_ns"], "delays_conv_ns": out["conv"]["delays_ns"],
        "parts_fj": out["lim"]["parts_fj"], "parts_conv_fj": out["conv"]["parts_fj"],
        "o1_end_v": out["lim"]["o1_end_v"], "o1_end_conv_v": out["conv"]["o1_end_v"],
        "t_dv0_ns": out["lim"]["t_dv0_ns"], "t_regen_ns": out["lim"]["t_regen_ns"],
        "t_dv0_conv_ns": out["conv"]["t_dv0_ns"], "t_regen_conv_ns": out["conv"]["t_regen_ns"],
    }


def tran(sizes, corner, folder, vid_mv=1.0, periods=8):
    log = spice.run(folder, tran_deck(sizes, corner, vid_mv, periods))
    try:
        return read_tran(log, corner, vid_mv, periods)
    except spice.SpiceError as error:
        raise spice.SpiceError(f"{folder}: {error}") from None


def cv_deck(sizes, corner, voltages, frequency=1e6):
    """C on O1+ of the limited block held in evaluation, O1+ and O1- forced to each voltage.

    Both outputs take the AC source, since they rise together: with O1- held, the pair's
    common source would stand still and half of the pair's gate charge would go uncounted."""
    _, vdd, _ = spice.corner(corner)
    lines = head(corner, f"core C(v) on O1+, {corner}")
    lines += subcircuit("core_limited", sizes, "limited")
    lines += [f"Vdd vdd 0 {vdd}", f"Vclk clk 0 {vdd}",
              f"Vinp inp 0 {VCM}", f"Vinn inn 0 {VCM}",
              f"X1 vdd 0 clk inp inn outp outn o1p o1m lp lm clkb {' '.join(['vdd'] * len(SUPPLIES))} core_limited",
              f"Cp outp 0 {LOAD_F:g}", f"Cn outn 0 {LOAD_F:g}",
              "Vo1p o1p 0 dc 0 ac 1", "Vo1m o1m 0 dc 0 ac 1"]
    lines += [".control", f"let twopif = 2 * 3.141592653589793 * {frequency:g}"]
    for k, v in enumerate(voltages):
        lines += [f"alter Vo1p dc = {v:.6g}", f"alter Vo1m dc = {v:.6g}",
                  f"ac lin 1 {frequency:g} {frequency:g}",
                  "let c = -imag(i(Vo1p)) / twopif * 1e15",
                  f"echo cv_{k}_ff = $&c", "destroy all"]
    lines += ["echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def cv(sizes, corner, folder, points=25):
    """[(v, C in fF)] on O1+ from 0 to VDD."""
    _, vdd, _ = spice.corner(corner)
    voltages = [vdd * k / (points - 1) for k in range(points)]
    log = spice.run(folder, cv_deck(sizes, corner, voltages))
    values = [spice.figure(log, f"cv_{k}_ff") for k in range(points)]
    if any(not c > 0 for c in values):
        raise spice.SpiceError(f"{folder}: a capacitance on O1+ is not positive: {values}")
    return list(zip(voltages, values))


def charge_equivalent(curve, low, high):
    """Integral of C(v) dv from LOW to HIGH over (HIGH - LOW), trapezoids on the curve."""
    if not high > low:
        raise spice.SpiceError(f"empty swing {low} .. {high} V")
    if low < curve[0][0] - 1e-9 or high > curve[-1][0] + 1e-9:
        raise spice.SpiceError(f"swing {low} .. {high} V leaves the curve's {curve[0][0]} .. {curve[-1][0]} V")

    def at(v):
        for (v0, c0), (v1, c1) in zip(curve, curve[1:]):
            if v0 <= v <= v1:
                return c0 + (c1 - c0) * (v - v0) / (v1 - v0)
        raise spice.SpiceError(f"{v} V is off the curve")

    inner = [(v, c) for v, c in curve if low < v < high]
    points = [(low, at(low))] + inner + [(high, at(high))]
    area = sum((v1 - v0) * (c0 + c1) / 2 for (v0, c0), (v1, c1) in zip(points, points[1:]))
    return area / (high - low)



def bias_deck(sizes, corner, o1_latch, vthp_latch, frequency=1e6):
    """Operating points of the limited block in evaluation, for the delay model.

    Start: O1 at 0 and the latch nodes at vdd, the tail current and the pair's gm as the
    evaluation begins. Fall: O1 at O1_LATCH, the latch nodes half way down the cross-coupled
    PMOS's |Vth|, the latch current and its inputs' gm. Regeneration: the latch nodes at
    vdd/2, the cross-coupled devices' gm, and by an AC source on lp the node's capacitance.
    Clock: clkb held at vdd/2, the first clock inverter's current and the load on clkb.
    Output: lp at 0 and OUTP held at vdd/2, the output inverter's current and own load."""
    _, vdd, _ = spice.corner(corner)
    lines = head(corner, f"core bias, {corner}")
    lines += subcircuit("core_limited", sizes, "limited")
    supplies = " ".join(SUPPLIES)
    lines += [f"Vdd vdd 0 {vdd}", f"Vclk clk 0 {vdd}", f"Vinp inp 0 {VCM}", f"Vinn inn 0 {VCM}",
              *[f"Va{part} vdd {part} 0" for part in SUPPLIES],
              f"X1 vdd 0 clk inp inn outp outn o1p o1m lp lm clkb {supplies} core_limited",
              "Vop outp 0 dc 0 ac 0", f"Cn outn 0 {LOAD_F:g}",
              "Vo1p o1p 0 0", "Vo1m o1m 0 0", f"Vlp lp 0 dc {vdd} ac 0", f"Vlm lm 0 {vdd}",
              "Vclkb clkb 0 dc 0 ac 0"]
    device = {
        "clk": ("xck1n_1", "nfet_01v8"), "out": ("xopp_1", "pfet_01v8"),
        "in": ("xm3_1", "pfet_01v8_lvt"), "lin": ("xmip_1", "nfet_01v8_lvt"),
        "xn": ("xmxnp_1", "nfet_01v8_lvt"), "xp": ("xmxpp_1", "pfet_01v8_lvt"),
    }
    param = {key: f"@m.x1.{instance}.msky130_fd_pr__{model}" for key, (instance, model) in device.items()}
    fall = vdd - vthp_latch / 2

    # start
    lines += [".control", "op",
              "let value = i(Vavpre)", "echo itail_a = $&value",
              "let value = v(x1.cs)", "echo cs_v = $&value",
              f"let value = {param['in']}[gm] * {sizes['in_fingers']}", "echo gm_in_s = $&value"]

    # fall
    lines += [f"alter Vo1p dc = {o1_latch:.6g}", f"alter Vo1m dc = {o1_latch:.6g}",
              f"alter Vlp dc = {fall:.6g}", f"alter Vlm dc = {fall:.6g}", "op",
              f"let value = {param['lin']}[gm]", "echo gm_lin_s = $&value",
              f"let value = {param['lin']}[id]", "echo ilatch_a = $&value"]

    # regeneration
    lines += [f"alter Vlp dc = {vdd / 2:.6g}", f"alter Vlm dc = {vdd / 2:.6g}", "op",
              f"let value = {param['xn']}[gm] + {param['xp']}[gm]", "echo gm_latch_s = $&value",
              "alter Vlp acmag = 1", f"ac lin 1 {frequency:g} {frequency:g}",
              f"let value = -imag(i(Vlp)) / (2 * 3.141592653589793 * {frequency:g}) * 1e15",
              "echo c_latch_ff = $&value", "alter Vlp acmag = 0"]

    # clock
    lines += [f"alter Vclkb dc = {vdd / 2:.6g}", "op",
              f"let value = {param['clk']}[id]", "echo iclk_a = $&value",
              "alter Vclkb acmag = 1", f"ac lin 1 {frequency:g} {frequency:g}",
              f"let value = -imag(i(Vclkb)) / (2 * 3.141592653589793 * {frequency:g}) * 1e15",
              "echo c_clkb_ff = $&value", "alter Vclkb acmag = 0"]

    # output inverter: lp down, outp held half way, and the inverter's own load on outp
    lines += ["alter Vlp dc = 0", f"alter Vop dc = {vdd / 2:.6g}", "op",
              f"let value = {param['out']}[id]", "echo iout_a = $&value",
              "alter Vop acmag = 1", f"ac lin 1 {frequency:g} {frequency:g}",
              f"let value = -imag(i(Vop)) / (2 * 3.141592653589793 * {frequency:g}) * 1e15",
              "echo c_out_self_ff = $&value",
              "echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


BIAS_FIGURES = ("itail_a", "cs_v", "gm_in_s", "gm_lin_s", "gm_latch_s", "ilatch_a", "c_latch_ff",
                "iclk_a", "c_clkb_ff", "iout_a", "c_out_self_ff")


def bias(sizes, corner, folder, o1_latch, vthp_latch):
    log = spice.run(folder, bias_deck(sizes, corner, o1_latch, vthp_latch))
    values = spice.figures(log, BIAS_FIGURES)
    bad = [name for name in BIAS_FIGURES if name != "cs_v" and not values[name] > 0]
    if bad:
        raise spice.SpiceError(f"{folder}: not positive: {', '.join(f'{n} = {values[n]}' for n in bad)}")
    return values


def gain_deck(sizes, corner, offset_v, bracket_mv=20.0, steps=14):
    """The input that balances an offset OFFSET_V on one latch input, by bisection over
    one clock period a step; its ratio to OFFSET_V is the pre-amp's gain as the latch sees it."""
    _, vdd, _ = spice.corner(corner)
    period = PERIOD_NS
    edge = EDGE_PS / 1000
    lines = head(corner, f"core gain at the latch, {corner}")
    lines += subcircuit("core_limited", dict(sizes, latch_offset_v=offset_v), "limited")
    lines += [f"Vdd vdd 0 {vdd}",
              f"Vclk clk 0 pulse(0 {vdd} {period / 2:g}n {edge:g}n {edge:g}n {period / 2 - edge:g}n {period:g}n)",
              "Vhalf half 0 0", f"Binp inp 0 V={VCM}+v(half)", f"Binn inn 0 V={VCM}-v(half)",
              f"X1 vdd 0 clk inp inn outp outn o1p o1m lp lm clkb {' '.join(['vdd'] * len(SUPPLIES))} core_limited",
              f"Cp outp 0 {LOAD_F:g}", f"Cn outn 0 {LOAD_F:g}",
              f".tran 5p {period:g}n", ".control",
              f"set low = {-bracket_mv / 1000:g}", f"set high = {bracket_mv / 1000:g}"]
    sample = f"at={period - 0.1:g}n"

    # both ends first, then halve; bounds stay in shell variables, since every run makes
    # a new plot and vectors of the old one are out of reach
    for name in ("low", "high"):
        lines += [f"let half = ${name} / 2", "alter Vhalf dc = $&half", "run",
                  f"meas tran up find v(outp) {sample}", f"meas tran down find v(outn) {sample}",
                  "let decided = up - down", f"echo end_{name}_v = $&decided"]
    lines += [f"repeat {steps}",
              "let middle = ($low + $high) / 2", "set middle = \"$&middle\"",
              "let half = $middle / 2", "alter Vhalf dc = $&half", "run",
              f"meas tran up find v(outp) {sample}", f"meas tran down find v(outn) {sample}",
              "let decided = up - down",
              "if decided > 0", "set high = $middle", "else", "set low = $middle", "end",
              "end",
              "let vos = ($low + $high) / 2 * 1000", "echo vos_mv = $&vos", "echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def latch_gain(sizes, corner, folder, offset_v=0.02, bracket_mv=20.0):
    """The pre-amp's gain as the latch sees it: an offset on one latch input over the input
    that balances it."""
    _, vdd, _ = spice.corner(corner)
    log = spice.run(folder, gain_deck(sizes, corner, offset_v, bracket_mv))
    low, high = spice.figure(log, "end_low_v"), spice.figure(log, "end_high_v")
    if not (low < -vdd / 2 and high > vdd / 2):
        raise spice.SpiceError(f"{folder}: the bracket +-{bracket_mv} mV does not hold the balance "
                               f"(decisions {low:+.3f} and {high:+.3f} V)")
    vos = spice.figure(log, "vos_mv")
    if abs(vos) > bracket_mv * (1 - 2 ** -10):
        raise spice.SpiceError(f"{folder}: the balance {vos} mV lies at the bracket's edge")
    return {"vos_mv": vos, "gain": abs(offset_v * 1000 / vos)}
