"""The tran bench (xschem/tb_tran.sch, netlisted to build/xschem/tb_tran.spice) on stand-in
blocks, assembled as signoff assembles a run: a title, the kit's models, the corner's
parameters, the cells, then the deck without its own copies of the cells.

Second methods: a switched capacitor whose energy and delay are known by hand, and the
sizing study's core schematic, whose figures the study's own tran deck has measured.
"""

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "py"))

from sizing import core, spice  # noqa: E402
from sizing.avt import AvtError, read_figure  # noqa: E402
from test_pair_bench import ngspice, pdk_root  # noqa: E402

DECK = ROOT / "build" / "xschem" / "tb_tran.spice"
STUDY = ROOT / "build" / "sizing.json"
RUNS = ROOT / "build" / "tests" / "tran_bench"
PARAMETERS = {"vcm": 0.6, "fclk": 1e8, "cload": 1e-14, "vid": 0.001}
FIGURES = ("delay_ns", "delay_conv_ns", "energy_fj", "energy_conv_fj", "saving_pct")


def deck():
    """The netlisted bench without its own copies of the cells, as signoff drops them."""
    if not DECK.is_file():
        pytest.fail(f"no {DECK}: run `make netlist` first")
    text = DECK.read_text()
    return re.sub(r"^\.subckt\b.*?^\.ends\b[^\n]*\n?", "", text, flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)


def switched_cap(name, c_f, delay_s, sense=1, edge="rise"):
    """A stand-in block: C charged from VDD while CLK is high and emptied while it is low,
    so VDD delivers C VDD^2 a period; the outputs follow the sign of INP - INN, DELAY_S
    after CLK rises (or falls), through 1 kOhm into the bench's load."""
    late = "v(late, VSS) > 0.5 * v(VDD, VSS)" if edge == "rise" else "v(late, VSS) < 0.5 * v(VDD, VSS)"
    return "\n".join([
        f".subckt {name} VDD VSS CLK INP INN OUTP OUTN",
        "Scharge VDD x CLK VSS switch_on",
        "Sempty x VSS CLK VSS switch_off",
        f"Cx x VSS {c_f:g}",
        ".model switch_on sw vt=0.6 vh=0.01 ron=100 roff=1e12",
        ".model switch_off sw vt=0.6 vh=0.01 ron=1e12 roff=100",
        "Bdrive drive VSS V=2 * v(CLK, VSS)",
        "Rsend drive sent 50",
        f"Tline sent VSS late VSS Z0=50 TD={delay_s:g}",
        "Rend late VSS 50",
        f"Bp p VSS V=({late}) * ({sense} * (v(INP) - v(INN)) > 0) * v(VDD, VSS)",
        f"Bn n VSS V=({late}) * ({sense} * (v(INP) - v(INN)) < 0) * v(VDD, VSS)",
        "Rp p OUTP 1k", "Rn n OUTN 1k",
        f".ends {name}", ""])


def core_block(name, tail, sizes):
    """The sizing study's core schematic with its split supplies on VDD."""
    lines = core.subcircuit(f"{name}_core", sizes, tail)
    lines += [f".subckt {name} VDD VSS CLK INP INN OUTP OUTN",
              f"X1 VDD VSS CLK INP INN OUTP OUTN o1p o1m lp lm clkb VDD VDD VDD VDD {name}_core",
              f".ends {name}"]
    return "\n".join(lines) + "\n"


def study():
    if not STUDY.is_file():
        pytest.fail(f"no {STUDY}: run `make sizing` first")
    return json.loads(STUDY.read_text())


LIMITED_C, CONVENTIONAL_C = 100e-15, 200e-15
LIMITED_DELAY, CONVENTIONAL_DELAY = 0.7e-9, 0.5e-9
KNOWN = switched_cap("dtcomp", LIMITED_C, LIMITED_DELAY) + switched_cap("dtcomp_conv", CONVENTIONAL_C, CONVENTIONAL_DELAY)


def cases():
    return {
        "known": (KNOWN, deck(), "tt"),
        "known_ff": (KNOWN, deck(), "ff"),
        "wrong_sense": (switched_cap("dtcomp", LIMITED_C, LIMITED_DELAY, sense=-1)
                        + switched_cap("dtcomp_conv", CONVENTIONAL_C, CONVENTIONAL_DELAY), deck(), "tt"),
        "falling_edge": (switched_cap("dtcomp", LIMITED_C, LIMITED_DELAY, edge="fall")
                         + switched_cap("dtcomp_conv", CONVENTIONAL_C, CONVENTIONAL_DELAY), deck(), "tt"),
        "no_cells": ("", deck(), "tt"),
        "cut_deck": (KNOWN, deck().split(".control")[0] + ".control\nrun\n", "tt"),
        "core": (core_block("dtcomp", "limited", study()["sizes"])
                 + core_block("dtcomp_conv", "conventional", study()["sizes"]), deck(), "tt"),
    }


def run_case(case, cells, text, corner):
    process, vdd, temp = spice.corner(corner)
    parameters = " ".join(f"{name}={value:g}" for name, value in dict(PARAMETERS, vdd=vdd).items())
    head = (f"* tran bench, case {case}\n"
            f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
            f".temp {temp}\n.param {parameters}\n")
    try:
        return ngspice(RUNS / case, head + cells + text)
    except AssertionError as error:
        return f"ngspice failed: {error}"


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


# misses

@pytest.mark.parametrize("case", ["wrong_sense", "falling_edge", "no_cells", "cut_deck"])
def test_no_figure_from_a_bench_that_cannot_judge(logs, case):
    for figure in FIGURES:
        with pytest.raises(AvtError):
            read_figure(logs[case], figure)


def test_wrong_decisions_are_counted(logs):
    assert "9 wrong or undecided periods" in logs["wrong_sense"]
    assert "9 wrong or undecided periods" in logs["falling_edge"]


# the core schematic against the sizing study's own tran deck

def test_core_reads_the_studys_figures(logs):
    expected = study()["corners"]["tt"]["tran"]
    log = logs["core"]
    for figure, key in (("delay_ns", "delay_ns"), ("delay_conv_ns", "delay_conv_ns"),
                        ("energy_fj", "energy_fj"), ("energy_conv_fj", "energy_conv_fj"),
                        ("saving_pct", "saving_pct")):
        assert read_figure(log, figure) == pytest.approx(expected[key], rel=0.005), figure


# the netlist's own check

sys.path.insert(0, str(ROOT / "xschem"))
import check_netlist  # noqa: E402

BLOCKS = ["dtcomp", "dtcomp_conv"]
LOGS = [ROOT / "build" / "xschem" / "tb_tran.log", ROOT / "build" / "xschem" / "tb_tran.out"]


def test_the_testbench_passes_its_check():
    assert check_netlist.testbench_problems(DECK, BLOCKS, logs=LOGS) == []


@pytest.mark.parametrize("old,new,match", [
    ("xconv vddc 0 clkc inp inn outpc outnc dtcomp_conv\n", "", "places no dtcomp_conv"),
    ("xlim vddl 0 clkl inp inn outpl outnl dtcomp\n", "xlim vddl 0 clkl inp inn outpl outnl dtcomp_conv\n",
     r"places no dtcomp$"),
    (".endc\n", ".endc\n.control\nrun\n.endc\n", "2 '.control' lines"),
    (".endc\n", "", "0 '.endc' lines"),
    ("Cpl outpl 0", "Cpl net4 0", "unnamed net"),
    ("Vcm cm 0 {vcm}\n", "*  Vcm -  vsource  IS MISSING !!!!\n", "IS MISSING"),
])
def test_a_garbled_testbench_is_refused(tmp_path, old, new, match):
    text = DECK.read_text()
    assert text.count(old) >= 1, f"{old!r} is not in the testbench"
    path = tmp_path / "tb_tran.spice"
    path.write_text("* deliberate test fault: a garbled testbench netlist\n" + text.replace(old, new, 1))
    found = check_netlist.testbench_problems(path, BLOCKS)
    print(found)
    assert any(re.search(match, problem) for problem in found), found


def test_a_missing_testbench_or_log_is_refused(tmp_path):
    assert any("no netlist" in p for p in check_netlist.testbench_problems(tmp_path / "tb.spice", BLOCKS))
    assert any("no xschem log" in p for p in check_netlist.testbench_problems(DECK, BLOCKS, logs=[tmp_path / "x.log"]))
    assert any("exited 10" in p for p in check_netlist.testbench_problems(DECK, BLOCKS, status=10))
