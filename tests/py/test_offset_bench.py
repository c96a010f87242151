"""The offset bench (xschem/tb_offset.sch, netlisted to build/xschem/tb_offset.spice) on
stand-in comparators of known offset, assembled as signoff assembles a run."""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "py"))

from sizing import spice  # noqa: E402
from sizing.avt import AvtError, read_figure  # noqa: E402
import bench_runs  # noqa: E402

DECK = ROOT / "build" / "xschem" / "tb_offset.spice"
RUNS = ROOT / "build" / "tests" / "offset_bench"
PARAMETERS = {"vcm": 0.6, "fclk": 1e8, "cload": 1e-14}
FIGURES = ("vos_mv", "vos_ramp_mv", "agree_mv")
VDD = 1.2
BRACKET_WIDTH_MV = 0.05
STEP_MV = 0.2

# Every bisection step ends before 6 ns; the ramp runs after it.
RAMP_STARTS = 6e-9


def deck():
    return bench_runs.without_cells(DECK)


def comparator(offset_v, ramp_offset_v=None):
    """A stand-in dtcomp that decides the sign of INP - INN - OFFSET_V while CLK is high, its
    outputs through 1 kOhm; during the ramp its offset may be RAMP_OFFSET_V instead."""
    offset = f"{offset_v:.9g}" if ramp_offset_v is None else \
        f"(time < {RAMP_STARTS:g} ? {offset_v:.9g} : {ramp_offset_v:.9g})"
    high = "(v(CLK, VSS) > 0.5 * v(VDD, VSS))"
    return "\n".join([
        ".subckt dtcomp VDD VSS CLK INP INN OUTP OUTN",
        f"Bp p VSS V={high} * (v(INP) - v(INN) - {offset} > 0) * v(VDD, VSS)",
        f"Bn n VSS V={high} * (v(INP) - v(INN) - {offset} < 0) * v(VDD, VSS)",
        "Rp p OUTP 1k", "Rn n OUTN 1k",
        ".ends dtcomp", ""])


# Known offsets; the ramp cases move the offset once the bisection is done, by an amount
# that puts the first flip in the ramp's second or its last period.
CASES = {
    "one_mv": (comparator(1e-3), None),
    "inside_bracket": (comparator(VDD / 4 - 1e-3), None),
    "outside_bracket": (comparator(VDD / 4 + 1e-3), None),
    "inside_negative": (comparator(-VDD / 4 + 1e-3), None),
    "outside_negative": (comparator(-VDD / 4 - 1e-3), None),
    "flip_first": (comparator(1e-3, 1e-3 - 1.9e-3), None),
    "flip_last": (comparator(1e-3, 1e-3 + 1.7e-3), None),
    "no_flip": (comparator(1e-3, 50e-3), None),
    "no_cells": ("", None),
    "cut_deck": (comparator(1e-3), "cut"),
}


def run_case(case):
    cells, change = CASES[case]
    text = deck()
    if change == "cut":
        text = text.split(".control")[0] + ".control\nop\n"
    return bench_runs.run(RUNS / case, f"offset bench, case {case}", cells, text, "tt", PARAMETERS)


@pytest.fixture(scope="module")
def logs():
    """Every case once, two ngspice runs at a time."""
    print(f"offset bench: {len(CASES)} cases")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(run_case, case) for case in CASES}
        return {case: future.result() for case, future in futures.items()}


def figures(log):
    return [read_figure(log, name) for name in FIGURES]


# bisection

@pytest.mark.parametrize("case,offset_mv", [("one_mv", 1.0), ("inside_bracket", VDD / 4 * 1000 - 1.0),
                                             ("inside_negative", -VDD / 4 * 1000 + 1.0)])
def test_bisection_finds_the_offset(logs, case, offset_mv):
    vos, _, _ = figures(logs[case])
    assert abs(vos - offset_mv) <= BRACKET_WIDTH_MV / 2 + 1e-6


@pytest.mark.parametrize("case", ["outside_bracket", "outside_negative"])
def test_an_offset_just_outside_the_bracket_gives_no_figure(logs, case):
    log = logs[case]
    assert "decisions at both ends of the bracket agree" in log
    for name in FIGURES:
        with pytest.raises(AvtError):
            read_figure(log, name)


# ramp

def test_ramp_flips_at_the_first_step_past_the_offset(logs):
    vos, ramp, agree = figures(logs["one_mv"])
    assert 1.0 <= ramp < 1.0 + STEP_MV + 1e-6
    assert agree == pytest.approx(abs(ramp - vos), abs=1e-6)


@pytest.mark.parametrize("case,steps", [("flip_first", 1), ("flip_last", 19)])
def test_flip_in_the_ramps_first_and_last_period_is_found(logs, case, steps):
    vos, ramp, _ = figures(logs[case])
    assert ramp == pytest.approx(vos - 2.0 + STEP_MV * steps, abs=1e-6)


def test_agreement_is_the_same_in_either_order(logs):
    # the ramp 1.8 mV under the bisection in one case and 1.8 mV over it in the other
    _, _, below = figures(logs["flip_first"])
    _, _, above = figures(logs["flip_last"])
    assert below == pytest.approx(1.8, abs=1e-6)
    assert above == pytest.approx(1.8, abs=1e-6)


def test_a_ramp_with_no_flip_gives_no_figure(logs):
    log = logs["no_flip"]
    assert "the ramp never flips" in log
    for name in FIGURES:
        with pytest.raises(AvtError):
            read_figure(log, name)


# runs that cannot judge

@pytest.mark.parametrize("case", ["no_cells", "cut_deck"])
def test_a_run_that_cannot_judge_gives_no_figure(logs, case):
    for name in FIGURES:
        with pytest.raises(AvtError):
            read_figure(logs[case], name)


def test_the_bench_holds_dtcomp_and_its_measures():
    text = DECK.read_text()
    assert re.search(r"^xdut vdd 0 clk inp inn outp outn dtcomp$", text, re.MULTILINE)
    assert text.count(".control") == 1 and "echo vos_mv" in text
    assert spice.corner("tt")[1] == VDD
