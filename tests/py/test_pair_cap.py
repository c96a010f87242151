"""The pair_cap bench (benches/pair_cap.sp) on stand-in pairs, assembled as signoff assembles
a run. Second method at one point: a known capacitor added to one drain of a stand-in must
read back as that capacitance, with the sign of the side it is on, and a matched stand-in
reads zero."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from sizing.avt import read_figure  # noqa: E402
from test_pair_bench import pair_n, pair_p, run_deck  # noqa: E402

DECK = ROOT / "benches" / "pair_cap.sp"
RUNS = ROOT / "build" / "tests" / "pair_cap"


def with_cap(cell, drain, farads):
    """The stand-in with a capacitor from one drain to its source, inside the subcircuit."""
    lines = cell.rstrip("\n").split("\n")
    return "\n".join(lines[:-1] + [f"Cextra {drain} S {farads!r}", lines[-1]]) + "\n"


def run(case, cells):
    log = run_deck(DECK, RUNS, case, cells)
    return {name: read_figure(log, name) for name in
            ("cda_n_ff", "cdb_n_ff", "dcd_n_ff", "cda_p_ff", "cdb_p_ff", "dcd_p_ff")}


def test_matched_pairs_read_equal_drains():
    figures = run("matched", pair_n() + pair_p())
    assert figures["cda_n_ff"] > 1.0 and figures["cda_p_ff"] > 1.0   # the devices' own, some fF
    assert abs(figures["dcd_n_ff"]) < 1e-6 and abs(figures["dcd_p_ff"]) < 1e-6


@pytest.mark.parametrize("drain,sign", [("DA", 1.0), ("DB", -1.0)])
def test_a_known_capacitor_reads_back_with_its_sign(drain, sign):
    # 1 fF on DA of pair_n and 0.25 fF on the same drain of pair_p: dcd = +-C, and the
    # loaded drain's own figure grows by C over the matched case.
    cells = with_cap(pair_n(), drain, 1e-15) + with_cap(pair_p(), drain, 0.25e-15)
    figures = run(f"cap_on_{drain}", cells)
    matched = run("matched_ref_" + drain, pair_n() + pair_p())
    assert figures["dcd_n_ff"] == pytest.approx(sign * 1.0, abs=1e-3)
    assert figures["dcd_p_ff"] == pytest.approx(sign * 0.25, abs=1e-3)
    key = "cda" if drain == "DA" else "cdb"
    assert figures[f"{key}_n_ff"] - matched[f"{key}_n_ff"] == pytest.approx(1.0, abs=1e-3)
    assert figures[f"{key}_p_ff"] - matched[f"{key}_p_ff"] == pytest.approx(0.25, abs=1e-3)
