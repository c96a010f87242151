"""The tran bench (xschem/tb_tran.sch, netlisted to build/xschem/tb_tran.spice) on stand-in
blocks, assembled as signoff assembles a run: a title, the kit's models, the corner's
parameters, the cells, then the deck without its own copies of the cells.

Second methods: a switched capacitor, whose energy and delay a hand calculation gives, and
the sizing study's core schematic, whose figures the study's own tran deck has measured.
"""

import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "py"))

from sizing import core  # noqa: E402
from sizing import sizes as sizing_sizes  # noqa: E402
from sizing.avt import AvtError, read_figure  # noqa: E402
import bench_runs  # noqa: E402

DECK = ROOT / "build" / "xschem" / "tb_tran.spice"
RUNS = ROOT / "build" / "tests" / "tran_bench"
PARAMETERS = {"vcm": 0.6, "fclk": 1e8, "cload": 1e-14, "vid": 0.001}
FIGURES = ("delay_ns", "delay_conv_ns", "energy_fj", "energy_conv_fj", "saving_pct", "model_ratio",
           "t_dv0_ns", "t_regen_ns", "t_dv0_conv_ns", "t_regen_conv_ns", "o1_end_v", "o1_end_conv_v",
           "o1_margin_v")
SPLITS = ("t_dv0_ns", "t_regen_ns", "t_dv0_conv_ns", "t_regen_conv_ns")
O1_C = 50e-15
DV0 = 0.02
LATCH_SWING = 0.3
CLOCK_EDGE = 20e-12
O1_LEVELS = (0.90, 0.93)


def deck():
    return bench_runs.without_cells(DECK)


def window(period):
    """1 from a quarter period into period PERIOD's reset (0 for the first) to a quarter
    period into the next one's, while the clock and both lines are low, and 0 elsewhere."""
    length = 1 / PARAMETERS["fclk"]
    return f"(time > {(period + 0.25) * length:g}) * (time < {(period + 1.25) * length:g})"


def switched_cap(name, c_f, delay_s, sense=1, edge="rise", slow=None, stray=None,
                 split_s=None, swing=LATCH_SWING, slow_split=None, kick=0, o1=None, inner=True):
    """A stand-in block: C charged from VDD while CLK is high and emptied while it is low,
    so VDD delivers C VDD^2 a period; the outputs follow the sign of INP - INN, DELAY_S
    after CLK rises (or falls), through 1 kOhm into the bench's load. SLOW, a period and a
    delay, gives that period its own delay; STRAY, a period and a sense, its own sense (0
    for no decision).

    The inner nets: the latch node on the winning side (lp for OUTP) falls by SWING as CLK,
    SPLIT_S late, rises, and SLOW_SPLIT, a period and a delay, gives that period its own
    delay. KICK lifts lp for 50 ps, 20 ps after each edge of CLK. o1p and o1m stand at O1
    (two levels) while CLK is high, through 1 kOhm, so that the C(v) sweep can hold them.
    INNER false leaves the four nets out."""
    split_s = delay_s / 2 if split_s is None else split_s
    o1 = O1_LEVELS if o1 is None else o1
    late = "v(late, VSS)"
    lines = [f".subckt {name} VDD VSS CLK INP INN OUTP OUTN",
             "Scharge VDD x CLK VSS switch_on",
             "Sempty x VSS CLK VSS switch_off",
             f"Cx x VSS {c_f:g}",
             ".model switch_on sw vt=0.6 vh=0.01 ron=100 roff=1e12",
             ".model switch_off sw vt=0.6 vh=0.01 ron=1e12 roff=100"]
    if slow is None:
        lines.append("Bdrive drive VSS V=2 * v(CLK, VSS)")
    else:
        # the clock goes down one line or the other, so the sum of their far ends is the late clock
        period, slow_s = slow
        late = "(v(late, VSS) + v(slowlate, VSS))"
        lines += [f"Bdrive drive VSS V=2 * v(CLK, VSS) * (1 - {window(period)})",
                  f"Bslow slowdrive VSS V=2 * v(CLK, VSS) * {window(period)}",
                  "Rslowsend slowdrive slowsent 50",
                  f"Tslow slowsent VSS slowlate VSS Z0=50 TD={slow_s:g}",
                  "Rslowend slowlate VSS 50"]
    if stray is not None:
        period, stray_sense = stray
        sense = f"({sense} * (1 - {window(period)}) + {stray_sense} * {window(period)})"
    if inner:
        lines += latch_nodes(sense, split_s, swing, slow_split, kick)
        lines += [f"Bo1p o1pdrive VSS V={o1[0]:g} * (v(CLK, VSS) > 0.5 * v(VDD, VSS))", "Ro1p o1pdrive o1p 1k",
                  f"Bo1m o1mdrive VSS V={o1[1]:g} * (v(CLK, VSS) > 0.5 * v(VDD, VSS))", "Ro1m o1mdrive o1m 1k"]
    late = f"{late} > 0.5 * v(VDD, VSS)" if edge == "rise" else f"{late} < 0.5 * v(VDD, VSS)"
    lines += ["Rsend drive sent 50",
              f"Tline sent VSS late VSS Z0=50 TD={delay_s:g}",
              "Rend late VSS 50",
              f"Bp p VSS V=({late}) * ({sense} * (v(INP) - v(INN)) > 0) * v(VDD, VSS)",
              f"Bn n VSS V=({late}) * ({sense} * (v(INP) - v(INN)) < 0) * v(VDD, VSS)",
              "Rp p OUTP 1k", "Rn n OUTN 1k",
              f".ends {name}", ""]
    return "\n".join(lines)


def latch_nodes(sense, split_s, swing, slow_split, kick):
    """lp and lm at VDD, the winning side's falling by SWING along the edge of CLK sent down
    a line of SPLIT_S (or of SLOW_SPLIT's delay in its period)."""
    split = "v(splitlate, VSS)"
    if slow_split is None:
        lines = ["Bsplitdrive splitdrive VSS V=2 * v(CLK, VSS)"]
    else:
        period, slow_s = slow_split
        split = "(v(splitlate, VSS) + v(slowsplitlate, VSS))"
        lines = [f"Bsplitdrive splitdrive VSS V=2 * v(CLK, VSS) * (1 - {window(period)})",
                 f"Bslowsplit slowsplitdrive VSS V=2 * v(CLK, VSS) * {window(period)}",
                 "Rslowsplitsend slowsplitdrive slowsplitsent 50",
                 f"Tslowsplit slowsplitsent VSS slowsplitlate VSS Z0=50 TD={slow_s:g}",
                 "Rslowsplitend slowsplitlate VSS 50"]
    parted = f"({split} / v(VDD, VSS))"
    lifted = ""
    if kick:
        lifted = f" + {kick:g} * (v(kickstart, VSS) - v(kickend, VSS)) / v(VDD, VSS)"
        for end, delay in (("start", "20p"), ("end", "70p")):
            lines += [f"Bkick{end} kick{end}drive VSS V=2 * v(CLK, VSS)",
                      f"Rkick{end}send kick{end}drive kick{end}sent 50",
                      f"Tkick{end} kick{end}sent VSS kick{end} VSS Z0=50 TD={delay}",
                      f"Rkick{end}end kick{end} VSS 50"]
    return lines + [
        "Rsplitsend splitdrive splitsent 50",
        f"Tsplit splitsent VSS splitlate VSS Z0=50 TD={split_s:g}",
        "Rsplitend splitlate VSS 50",
        f"Blp lp VSS V=v(VDD, VSS) - {swing:g} * {parted} * ({sense} * (v(INP) - v(INN)) > 0){lifted}",
        f"Blm lm VSS V=v(VDD, VSS) - {swing:g} * {parted} * ({sense} * (v(INP) - v(INN)) < 0)"]


def with_o1(cells, extra=""):
    """CELLS with 50 fF on nodes o1p and o1m of dtcomp, where the bench drives its C(v) sweep,
    and EXTRA lines there."""
    lines = ["Co1p o1p VSS 50f", "Co1m o1m VSS 50f"] + ([extra] if extra else [])
    head = ".subckt dtcomp VDD VSS CLK INP INN OUTP OUTN"
    assert cells.count(head) == 1
    return cells.replace(head, head + "\n" + "\n".join(lines))


def core_block(name, tail, sizes):
    """The sizing study's core schematic with its split supplies on VDD."""
    lines = core.subcircuit(f"{name}_core", sizes, tail)
    lines += [f".subckt {name} VDD VSS CLK INP INN OUTP OUTN",
              f"X1 VDD VSS CLK INP INN OUTP OUTN o1p o1m lp lm clkb VDD VDD VDD VDD {name}_core",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


def study():
    return sizing_sizes.result(sizing_sizes.load())


def o1_limit():
    """VDD - abs(Vthp) at tt, with the study's threshold of the limiter."""
    return 1.2 - study()["devices"]["vth"]["pfet_01v8_lvt"]["tt"]["0.35"]["cc"]


LIMITED_C, CONVENTIONAL_C = 100e-15, 200e-15
LIMITED_DELAY, CONVENTIONAL_DELAY = 0.7e-9, 0.5e-9
KNOWN = switched_cap("dtcomp", LIMITED_C, LIMITED_DELAY) + switched_cap("dtcomp_conv", CONVENTIONAL_C, CONVENTIONAL_DELAY)
SLOWER = 0.3e-9


def pair(limited=None, conventional=None):
    """The known stand-ins, with switched_cap's keywords LIMITED and CONVENTIONAL."""
    return (switched_cap("dtcomp", LIMITED_C, LIMITED_DELAY, **(limited or {}))
            + switched_cap("dtcomp_conv", CONVENTIONAL_C, CONVENTIONAL_DELAY, **(conventional or {})))


def slow_in(period):
    return pair({"slow": (period, LIMITED_DELAY + SLOWER)}, {"slow": (period, CONVENTIONAL_DELAY + SLOWER)})


# the latch nodes part at half the stand-in's delay, or later in one period
LATE_SPLIT = 0.8


def split_late_in(period):
    return pair({"slow_split": (period, LATE_SPLIT * LIMITED_DELAY)},
                {"slow_split": (period, LATE_SPLIT * CONVENTIONAL_DELAY)})


# steps of the latch nodes just under and just over dV0, one block each
UNDER, OVER = 0.95 * DV0, 1.05 * DV0

# the latch nodes part 20 ps before and after the outputs cross VDD/2
NEAR = 20e-12


def settle():
    """1 kOhm into the bench's 10 fF, up to half way."""
    return 1e3 * PARAMETERS["cload"] * math.log(2)


def parted(swing=LATCH_SWING):
    """From CLK's 50 % crossing, sent down the line, to abs(V(LP) - V(LM)) = dV0 along the
    20 ps edge."""
    return CLOCK_EDGE * (DV0 / swing - 0.5)


def cases():
    return {
        "known": (KNOWN, deck(), "tt"),
        "known_ff": (KNOWN, deck(), "ff"),
        "wrong_sense": (switched_cap("dtcomp", LIMITED_C, LIMITED_DELAY, sense=-1)
                        + switched_cap("dtcomp_conv", CONVENTIONAL_C, CONVENTIONAL_DELAY), deck(), "tt"),
        "falling_edge": (switched_cap("dtcomp", LIMITED_C, LIMITED_DELAY, edge="fall")
                         + switched_cap("dtcomp_conv", CONVENTIONAL_C, CONVENTIONAL_DELAY), deck(), "tt"),
        "slow_first": (slow_in(0), deck(), "tt"),
        "slow_last": (slow_in(8), deck(), "tt"),
        "wrong_once": (pair(conventional={"stray": (6, -1)}), deck(), "tt"),
        "undecided_twice": (pair({"stray": (2, 0)}, {"stray": (5, 0)}), deck(), "tt"),
        "no_cells": ("", deck(), "tt"),
        "split_late_first": (split_late_in(0), deck(), "tt"),
        "split_late_last": (split_late_in(8), deck(), "tt"),
        "swing_edge_conv": (pair({"swing": OVER}, {"swing": UNDER}), deck(), "tt"),
        "swing_edge_lim": (pair({"swing": UNDER}, {"swing": OVER}), deck(), "tt"),
        "split_edge_conv": (pair({"split_s": LIMITED_DELAY - NEAR}, {"split_s": CONVENTIONAL_DELAY + NEAR}),
                            deck(), "tt"),
        "split_edge_lim": (pair({"split_s": LIMITED_DELAY + NEAR}, {"split_s": CONVENTIONAL_DELAY - NEAR}),
                           deck(), "tt"),
        "kick": (pair({"kick": 2 * DV0}, {"kick": 2 * DV0}), deck(), "tt"),
        "no_inner_nets": (pair({"inner": False}, {"inner": False}), deck(), "tt"),
        "garbled_dv0": (KNOWN, deck().replace("let dv0 = 20m", "let dv0 = 2"), "tt"),
        "o1_order": (pair({"o1": (0.931, 0.930)}, {"o1": (1.181, 1.180)}), deck(), "tt"),
        "o1_over": (with_o1(pair({"o1": (o1_limit() + 0.005,) * 2})), deck(), "tt"),
        "o1_under": (with_o1(pair({"o1": (o1_limit() - 0.005,) * 2})), deck(), "tt"),
        "linear_o1": (with_o1(KNOWN), deck(), "tt"),
        "short_vth_sweep": (with_o1(KNOWN), deck().replace("dc Vgth 0 1.8 2m", "dc Vgth 0 0.1 2m"), "tt"),
        "cut_deck": (KNOWN, deck().split(".control")[0] + ".control\nrun\n", "tt"),
        "core": (core_block("dtcomp", "limited", study()["sizes"])
                 + core_block("dtcomp_conv", "conventional", study()["sizes"]), deck(), "tt"),
    }


def run_case(case, cells, text, corner):
    return bench_runs.run(RUNS / case, f"tran bench, case {case}", cells, text, corner, PARAMETERS)


@pytest.fixture(scope="module")
def logs():
    """Every case once, two ngspice runs at a time."""
    print(f"tran bench: {len(cases())} cases")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(run_case, case, *arguments) for case, arguments in cases().items()}
        return {case: future.result() for case, future in futures.items()}


# hand calculations

@pytest.mark.parametrize("case,vdd", [("known", 1.2), ("known_ff", 1.32)])
def test_energy_is_c_vdd_squared(logs, case, vdd):
    log = logs[case]
    assert read_figure(log, "energy_fj") == pytest.approx(LIMITED_C * vdd ** 2 * 1e15, rel=0.01)
    assert read_figure(log, "energy_conv_fj") == pytest.approx(CONVENTIONAL_C * vdd ** 2 * 1e15, rel=0.01)
    assert read_figure(log, "saving_pct") == pytest.approx(50, abs=0.5)


def test_delay_is_the_known_one(logs):
    # the line's delay, then 1 kOhm into 10 fF up to half way: 10 ps ln 2
    settle = 1e3 * PARAMETERS["cload"] * math.log(2)
    log = logs["known"]
    assert read_figure(log, "delay_ns") == pytest.approx((LIMITED_DELAY + settle) * 1e9, rel=0.005)
    assert read_figure(log, "delay_conv_ns") == pytest.approx((CONVENTIONAL_DELAY + settle) * 1e9, rel=0.005)


@pytest.mark.parametrize("case", ["slow_first", "slow_last"])
def test_delay_is_the_slowest_period(logs, case):
    # one period of nine 0.3 ns slower in both blocks
    settle = 1e3 * PARAMETERS["cload"] * math.log(2)
    log = logs[case]
    assert read_figure(log, "delay_ns") == pytest.approx((LIMITED_DELAY + SLOWER + settle) * 1e9, rel=0.005)
    assert read_figure(log, "delay_conv_ns") == pytest.approx((CONVENTIONAL_DELAY + SLOWER + settle) * 1e9, rel=0.005)


# misses

@pytest.mark.parametrize("case", ["wrong_sense", "falling_edge", "wrong_once", "undecided_twice",
                                  "no_cells", "cut_deck"])
def test_no_figure_from_a_bench_that_cannot_judge(logs, case):
    for figure in FIGURES:
        with pytest.raises(AvtError):
            read_figure(logs[case], figure)


def test_wrong_decisions_are_counted(logs):
    assert "9 wrong or undecided periods" in logs["wrong_sense"]
    assert "9 wrong or undecided periods" in logs["falling_edge"]


@pytest.mark.parametrize("case,count", [("wrong_once", 1), ("undecided_twice", 2)])
def test_a_stray_period_is_counted(logs, case, count):
    # the conventional block wrong in period 6; the limited one undecided in period 2 and the conventional in 5
    assert re.search(rf"^{count} wrong or undecided periods", logs[case], re.MULTILINE), case


# the split at dV0

@pytest.mark.parametrize("case", ["known", "kick"])
def test_split_is_the_known_one(logs, case):
    # kick: lp lifted 2 dV0 for 50 ps just after CLK's edge, which the split must pass over
    log = logs[case]
    for block, delay in (("", LIMITED_DELAY), ("_conv", CONVENTIONAL_DELAY)):
        split = delay / 2 + parted()
        assert read_figure(log, f"t_dv0{block}_ns") == pytest.approx(split * 1e9, abs=0.002)
        assert read_figure(log, f"t_regen{block}_ns") == pytest.approx((delay + settle() - split) * 1e9, abs=0.002)


@pytest.mark.parametrize("case", ["slow_first", "slow_last"])
def test_regeneration_is_the_slowest_period(logs, case):
    # the outputs 0.3 ns late in one period, the latch nodes on time
    log = logs[case]
    for block, delay in (("", LIMITED_DELAY), ("_conv", CONVENTIONAL_DELAY)):
        split = delay / 2 + parted()
        assert read_figure(log, f"t_dv0{block}_ns") == pytest.approx(split * 1e9, abs=0.002)
        assert read_figure(log, f"t_regen{block}_ns") == pytest.approx((delay + SLOWER + settle() - split) * 1e9,
                                                                      abs=0.002)


@pytest.mark.parametrize("case", ["split_late_first", "split_late_last"])
def test_dv0_time_is_the_slowest_period(logs, case):
    # the latch nodes late in one period, which leaves that period the shortest regeneration
    log = logs[case]
    for block, delay in (("", LIMITED_DELAY), ("_conv", CONVENTIONAL_DELAY)):
        assert read_figure(log, f"t_dv0{block}_ns") == pytest.approx((LATE_SPLIT * delay + parted()) * 1e9, abs=0.002)
        assert read_figure(log, f"t_regen{block}_ns") == pytest.approx(
            (delay + settle() - delay / 2 - parted()) * 1e9, abs=0.002)


@pytest.mark.parametrize("case,printed,unprinted", [("swing_edge_conv", "", "_conv"),
                                                    ("swing_edge_lim", "_conv", "")])
def test_a_step_just_under_dv0_is_no_split(logs, case, printed, unprinted):
    # steps of 1.05 and 0.95 dV0
    log = logs[case]
    delay = LIMITED_DELAY if printed == "" else CONVENTIONAL_DELAY
    assert read_figure(log, f"t_dv0{printed}_ns") == pytest.approx((delay / 2 + parted(OVER)) * 1e9, abs=0.002)
    for figure in (f"t_dv0{unprinted}_ns", f"t_regen{unprinted}_ns"):
        with pytest.raises(AvtError):
            read_figure(log, figure)
    assert read_figure(log, "delay_ns") > 0
    block = "dtcomp_conv" if unprinted else "dtcomp"
    assert re.search(rf"^{block}: 9 periods without a dV0 crossing", log, re.MULTILINE), log[-2000:]


@pytest.mark.parametrize("case,printed,unprinted", [("split_edge_conv", "", "_conv"),
                                                    ("split_edge_lim", "_conv", "")])
def test_a_split_after_the_decision_is_no_split(logs, case, printed, unprinted):
    # the latch nodes part 20 ps before the outputs cross in one block, 20 ps after in the other
    log = logs[case]
    assert read_figure(log, f"t_regen{printed}_ns") == pytest.approx((NEAR + settle() - parted()) * 1e9, abs=0.002)
    for figure in (f"t_dv0{unprinted}_ns", f"t_regen{unprinted}_ns"):
        with pytest.raises(AvtError):
            read_figure(log, figure)


@pytest.mark.parametrize("case", ["no_inner_nets", "garbled_dv0"])
def test_no_split_without_the_latch_nodes(logs, case):
    log = logs[case]
    for figure in SPLITS:
        with pytest.raises(AvtError):
            read_figure(log, figure)
    assert read_figure(log, "delay_ns") == pytest.approx((LIMITED_DELAY + settle()) * 1e9, rel=0.005)


# the end level of O1

@pytest.mark.parametrize("case,limited,conventional", [("known", 0.93, 0.93), ("o1_order", 0.931, 1.181)])
def test_o1_end_is_the_higher_side(logs, case, limited, conventional):
    # O1M higher in known, O1P higher by 1 mV in o1_order
    log = logs[case]
    assert read_figure(log, "o1_end_v") == pytest.approx(limited, abs=1e-4)
    assert read_figure(log, "o1_end_conv_v") == pytest.approx(conventional, abs=1e-4)


@pytest.mark.parametrize("case,sign", [("o1_over", 1), ("o1_under", -1)])
def test_o1_margin_by_hand(logs, case, sign):
    # O1 5 mV over and under VDD - abs(Vthp)
    log = logs[case]
    vthp = read_figure(log, "vthp_v")
    margin = read_figure(log, "o1_margin_v")
    assert margin == pytest.approx(read_figure(log, "o1_end_v") - (1.2 - vthp), abs=1e-5)
    assert margin * sign > 0
    assert margin == pytest.approx(sign * 0.005, abs=0.002)


def test_no_o1_figure_without_the_o1_nets(logs):
    log = logs["no_inner_nets"]
    for figure in ("o1_end_v", "o1_end_conv_v", "o1_margin_v"):
        with pytest.raises(AvtError):
            read_figure(log, figure)
    assert "no O1 level at the last sample" in log


def test_no_o1_margin_without_a_threshold(logs):
    log = logs["short_vth_sweep"]
    assert read_figure(log, "o1_end_v") == pytest.approx(O1_LEVELS[1], abs=1e-4)
    with pytest.raises(AvtError):
        read_figure(log, "o1_margin_v")


# the core schematic against the sizing study's own tran deck

def test_core_reads_the_studys_figures(logs):
    expected = study()["corners"]["tt"]["tran"]
    log = logs["core"]
    for figure, key in (("delay_ns", "delay_ns"), ("delay_conv_ns", "delay_conv_ns"),
                        ("energy_fj", "energy_fj"), ("energy_conv_fj", "energy_conv_fj"),
                        ("saving_pct", "saving_pct")):
        assert read_figure(log, figure) == pytest.approx(expected[key], rel=0.005), figure
    energy = study()["corners"]["tt"]["energy"]
    assert read_figure(log, "model_ratio") == pytest.approx(energy["model_ratio"], rel=0.01)
    assert read_figure(log, "c_single_ff") == pytest.approx(energy["c_single_ff"], rel=0.005)
    assert read_figure(log, "vthp_v") == pytest.approx(energy["vthp"], abs=0.001)


def test_core_split_and_o1(logs):
    # the study reads O1+ alone, the lower side in the last period (Vid > 0), 0.6 mV under at tt
    expected = study()["corners"]["tt"]["tran"]
    log = logs["core"]
    delay, dv0, regen = (read_figure(log, figure) for figure in ("delay_ns", "t_dv0_ns", "t_regen_ns"))
    assert 0 < dv0 < delay and 0 < regen < delay
    assert dv0 + regen >= delay - 1e-5
    o1 = read_figure(log, "o1_end_v")
    assert expected["o1_end_v"] <= o1 <= expected["o1_end_v"] + 0.002
    assert read_figure(log, "o1_end_conv_v") == pytest.approx(expected["o1_end_conv_v"], abs=0.002)


# the netlist's own check

sys.path.insert(0, str(ROOT / "xschem"))
import check_netlist  # noqa: E402

BLOCKS = ["dtcomp", "dtcomp_conv"]
LOGS = [ROOT / "build" / "xschem" / "tb_tran.log", ROOT / "build" / "xschem" / "tb_tran.out"]


def test_the_testbench_passes_its_check():
    assert check_netlist.testbench_problems(DECK, BLOCKS, logs=LOGS) == []


@pytest.mark.parametrize("changes,match", [
    ([("xconv vddc 0 clkc inp inn outpc outnc dtcomp_conv\n", "")], "places no dtcomp_conv"),
    ([("xlim vddl 0 clkl inp inn outpl outnl dtcomp\n", "xlim vddl 0 clkl inp inn outpl outnl dtcomp_conv\n"),
      ("xcv vddcv 0 vddcv cm cm outpcv outncv dtcomp\n", "")], r"places no dtcomp$"),
    ([(".endc\n", ".endc\n.control\nrun\n.endc\n")], "2 '.control' lines"),
    ([(".endc\n", "")], "0 '.endc' lines"),
    ([("Cpl outpl 0", "Cpl net4 0")], "unnamed net"),
    ([("Vcm cm 0 {vcm}\n", "*  Vcm -  vsource  IS MISSING !!!!\n")], "IS MISSING"),
])
def test_a_garbled_testbench_is_refused(tmp_path, changes, match):
    text = DECK.read_text()
    for old, new in changes:
        assert text.count(old) >= 1, f"{old!r} is not in the testbench"
        text = text.replace(old, new, 1)
    path = tmp_path / "tb_tran.spice"
    path.write_text("* deliberate test fault: a garbled testbench netlist\n" + text)
    found = check_netlist.testbench_problems(path, BLOCKS)
    print(found)
    assert any(re.search(match, problem) for problem in found), found


def test_a_missing_testbench_or_log_is_refused(tmp_path):
    assert any("no netlist" in p for p in check_netlist.testbench_problems(tmp_path / "tb.spice", BLOCKS))
    assert any("no xschem log" in p for p in check_netlist.testbench_problems(DECK, BLOCKS, logs=[tmp_path / "x.log"]))
    assert any("exited 10" in p for p in check_netlist.testbench_problems(DECK, BLOCKS, status=10))


# the energy model's measures

def test_linear_capacitance_reads_back(logs):
    log = logs["linear_o1"]
    assert read_figure(log, "c_removed_ff") == pytest.approx(O1_C * 1e15, rel=0.005)
    assert read_figure(log, "c_single_ff") == pytest.approx(O1_C * 1e15, rel=0.005)


def test_model_ratio_by_hand(logs):
    # saved C VDD^2 between the two stand-ins, over 2 C_O1 VDD abs(Vthp)
    log = logs["linear_o1"]
    vthp = read_figure(log, "vthp_v")
    saved = (CONVENTIONAL_C - LIMITED_C) * 1.2 ** 2
    assert read_figure(log, "model_ratio") == pytest.approx(saved / (2 * O1_C * 1.2 * vthp), rel=0.01)


def test_a_step_in_c_reads_back(logs):
    # 50 fF more on O1+ above a threshold half a step past the middle of the swing: 8.5 of
    # the 16 steps at 50 fF and 7.5 at 100 fF
    vthp = read_figure(logs["linear_o1"], "vthp_v")
    threshold = 1.2 - vthp + 8.5 * vthp / 16
    # Cextra's far end follows O1+ below the threshold, so it carries no signal there, and
    # stands still above it
    extra = (f"Cextra o1p follow 50f\n"
             f"Efollow follow VSS vol='v(o1p, VSS) * (1 - u(v(o1p, VSS) - {threshold:.6g}))'")
    log = run_case("step_o1", with_o1(KNOWN, extra), deck(), "tt")
    assert read_figure(log, "c_removed_ff") == pytest.approx((8.5 * 50 + 7.5 * 100) / 16, rel=0.01)
    assert read_figure(log, "c_single_ff") == pytest.approx(50, rel=0.01)


def test_vthp_is_the_studys_threshold(logs):
    table = study()["devices"]["vth"]["pfet_01v8_lvt"]["tt"]["0.35"]
    vthp = read_figure(logs["linear_o1"], "vthp_v")
    assert vthp == pytest.approx(table["cc"], abs=0.002)
    assert abs(vthp - table["bsim"]) < 0.1


def test_no_ratio_without_a_capacitance_or_a_threshold(logs):
    assert "no capacitance on O1+" in logs["known"]
    for case in ("known", "short_vth_sweep"):
        with pytest.raises(AvtError):
            read_figure(logs[case], "model_ratio")
    assert read_figure(logs["short_vth_sweep"], "energy_fj") > 0


def test_limiter_copy_is_the_studys_limiter():
    sizes = study()["sizes"]
    match = re.search(r"^Xth .* L=([0-9.]+) W=([0-9.]+)$", DECK.read_text(), re.MULTILINE)
    assert match, "no limiter copy in the testbench"
    assert float(match.group(1)) == pytest.approx(sizes["lim_l"])
    assert float(match.group(2)) == pytest.approx(2.0)
