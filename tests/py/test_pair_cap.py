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
from test_pair_bench import pair_n, pair_p, pair_p_row, run_deck  # noqa: E402

DECK = ROOT / "benches" / "pair_cap.sp"
RUNS = ROOT / "build" / "tests" / "pair_cap"


def with_cap(cell, drain, farads):
    """The stand-in with a capacitor from one drain to its source, inside the subcircuit."""
    lines = cell.rstrip("\n").split("\n")
    return "\n".join(lines[:-1] + [f"Cextra {drain} S {farads!r}", lines[-1]]) + "\n"


def run(case, cells):
    log = run_deck(DECK, RUNS, case, cells)
    return {name: read_figure(log, name) for name in
            ("cda_n_ff", "cdb_n_ff", "dcd_n_ff", "cda_p_ff", "cdb_p_ff", "dcd_p_ff",
             "cda_prow_ff", "cdb_prow_ff", "dcd_prow_ff")}


def test_matched_pairs_read_equal_drains():
    figures = run("matched", pair_n() + pair_p() + pair_p_row())
    for name in ("n", "p", "prow"):
        assert figures[f"cda_{name}_ff"] > 1.0   # the devices' own, some fF
        assert abs(figures[f"dcd_{name}_ff"]) < 1e-6


@pytest.mark.parametrize("drain,sign", [("DA", 1.0), ("DB", -1.0)])
def test_a_known_capacitor_reads_back_with_its_sign(drain, sign):
    # 1 fF on DA of pair_n, 0.25 fF on the same drain of pair_p and 0.5 fF on pair_p_row:
    # dcd = +-C, and the loaded drain's own figure grows by C over the matched case.
    # Each cell has its own value, so figures printed under another cell's name show.
    added = {"n": 1.0, "p": 0.25, "prow": 0.5}
    cells = (with_cap(pair_n(), drain, 1e-15) + with_cap(pair_p(), drain, 0.25e-15)
             + with_cap(pair_p_row(), drain, 0.5e-15))
    figures = run(f"cap_on_{drain}", cells)
    matched = run("matched_ref_" + drain, pair_n() + pair_p() + pair_p_row())
    key = "cda" if drain == "DA" else "cdb"
    for name, farads in added.items():
        assert figures[f"dcd_{name}_ff"] == pytest.approx(sign * farads, abs=1e-3)
        assert figures[f"{key}_{name}_ff"] - matched[f"{key}_{name}_ff"] == pytest.approx(farads, abs=1e-3)
