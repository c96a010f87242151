"""The balance bench (benches/balance.sp) on a stand-in block with known capacitors on its
inner nets. Second method at one point: each capacitor reads back as its value, and the
balance as its difference in percent of the pair's mean, with its sign."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from sizing.avt import read_figure  # noqa: E402
from test_pair_bench import ngspice, pdk_root  # noqa: E402

DECK = ROOT / "benches" / "balance.sp"
RUNS = ROOT / "build" / "tests" / "balance"
FIGURES = ("c_o1p_ff", "c_o1m_ff", "o1_balance_pct", "c_lp_ff", "c_lm_ff", "latch_balance_pct")


def block(o1p=50.0, o1m=50.0, lp=20.0, lm=20.0, coupling=0.0, nets=("o1p", "o1m", "lp", "lm")):
    """A stand-in dtcomp: a capacitor in fF from each inner net to VSS, and a resistor to
    VSS on each output so that the outputs have a DC path."""
    values = {"o1p": o1p, "o1m": o1m, "lp": lp, "lm": lm}
    lines = [".subckt dtcomp VDD VSS CLK INP INN OUTP OUTN"]
    for net in nets:
        lines.append(f"C{net} {net} VSS {values[net]}f")
    if coupling:
        lines.append(f"Ccouple o1p lp {coupling}f")
    lines += ["Routp OUTP VSS 1meg", "Routn OUTN VSS 1meg", ".ends dtcomp", ""]
    return "\n".join(lines)


def run(case, cells):
    title, body = DECK.read_text().split("\n", 1)
    assert title.startswith("*"), "the deck's first line must be its title"
    head = (f"* balance bench, case {case}\n"
            f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            ".param vdd=1.2 vcm=0.6 cload=10f\n.temp 27\n")
    log = ngspice(RUNS / case, head + cells + body)
    return log


def figures(log):
    return {name: read_figure(log, name) for name in FIGURES}


def test_matched_nets_read_equal():
    found = figures(run("matched", block()))
    print(found)
    assert found["c_o1p_ff"] == pytest.approx(50.0, rel=1e-3)
    assert found["c_lm_ff"] == pytest.approx(20.0, rel=1e-3)
    assert abs(found["o1_balance_pct"]) < 1e-3 and abs(found["latch_balance_pct"]) < 1e-3


@pytest.mark.parametrize("o1p,o1m,lp,lm", [(51.0, 50.0, 20.0, 20.1), (50.0, 51.0, 20.1, 20.0)])
def test_a_difference_reads_with_its_sign(o1p, o1m, lp, lm):
    found = figures(run(f"o1p_{o1p}_lp_{lp}", block(o1p, o1m, lp, lm)))
    assert found["o1_balance_pct"] == pytest.approx(200 * (o1p - o1m) / (o1p + o1m), abs=1e-3)
    assert found["latch_balance_pct"] == pytest.approx(200 * (lp - lm) / (lp + lm), abs=1e-3)


def test_a_coupling_counts_on_both_nets():
    found = figures(run("coupled", block(coupling=2.0)))
    assert found["c_o1p_ff"] == pytest.approx(52.0, rel=1e-3)
    assert found["c_lp_ff"] == pytest.approx(22.0, rel=1e-3)


def test_a_net_the_block_lacks_prints_nothing():
    log = run("no_lm", block(nets=("o1p", "o1m", "lp")))
    for name in FIGURES:
        with pytest.raises(Exception):
            read_figure(log, name)


@pytest.mark.parametrize("lm,printed", [(0.09, False), (0.11, True)])
def test_the_least_capacitance_that_counts_as_a_net(lm, printed):
    # a net under 0.1 fF reads as one that the block does not have
    log = run(f"lm_{lm}", block(lm=lm))
    if printed:
        assert read_figure(log, "c_lm_ff") == pytest.approx(lm, rel=1e-2)
    else:
        with pytest.raises(Exception):
            read_figure(log, "c_lm_ff")
