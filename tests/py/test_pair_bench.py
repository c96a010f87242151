"""The pair bench (benches/pair.sp) on stand-in pairs, assembled as signoff assembles a run:
a title, the kit's models, vdd and temperature, the cells, then the deck without its title.

Second method at one point: a 1 mV source in series with one gate must read back as
+-1 mV, and the gate voltages the bench reports must balance the currents in an .op.
"""

import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing.avt import AvtError, read_figure  # noqa: E402

DECK = ROOT / "benches" / "pair.sp"
RUNS = ROOT / "build" / "tests" / "pair_bench"
VDD = 1.2
IREF = 10e-6
TIMEOUT_S = 300


def stand_in(name, dev, fingers, w, l=0.5, w_b=None, offset_on=None, offset_mv=1.0, dead=None):
    """A pair cell as megro::pair writes it; offset_on puts offset_mv in series with that
    gate (its devices see that much less), dead ties that device's gates to S."""
    gates = {"A": "GA", "B": "GB"}
    lines = [f".subckt {name} DA DB GA GB S B"]
    if offset_on:
        lines.append(f"Voffset G{offset_on} G{offset_on}I {offset_mv:g}m")
        gates[offset_on] = f"G{offset_on}I"
    for side in "AB":
        width = w_b if side == "B" and w_b else w
        gate = "S" if dead == side else gates[side]
        for finger in range(1, fingers + 1):
            lines.append(f"X{side}{finger} D{side} {gate} S B sky130_fd_pr__{dev} W={width:g} L={l:g}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def pair_n(**kwargs):
    return stand_in("pair_n", "nfet_01v8_lvt", 4, 4.0, **kwargs)


def pair_p(**kwargs):
    return stand_in("pair_p", "pfet_01v8_lvt", 8, 2.0, **kwargs)


def pair_p_row(**kwargs):
    return stand_in("pair_p_row", "pfet_01v8_lvt", 4, 4.0, **kwargs)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set: the bench cannot run")
    return root


def ngspice(folder, text):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text(text)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=TIMEOUT_S)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    assert done.returncode == 0, f"{folder}: ngspice exited {done.returncode}"
    return log


def run_deck(deck, runs, case, cells):
    """A bench deck on stand-in cells at tt, in its own folder runs/case; its log."""
    title, body = deck.read_text().split("\n", 1)
    assert title.startswith("*"), "the deck's first line must be its title"
    head = (f"* {deck.stem} bench, case {case}\n"
            f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".param vdd={VDD}\n.temp 27\n")
    return ngspice(runs / case, head + cells + body)


def run_bench(case, cells):
    return run_deck(DECK, RUNS, case, cells)


CASES = {
    "matched": pair_n() + pair_p() + pair_p_row(),
    "offset_on_a": pair_n(offset_on="A") + pair_p(offset_on="A") + pair_p_row(offset_on="A"),
    "offset_on_b": pair_n(offset_on="B") + pair_p(offset_on="B") + pair_p_row(offset_on="B"),
    "off_grid_offset_on_a": (pair_n(offset_on="A", offset_mv=0.1234)
                             + pair_p(offset_on="A", offset_mv=0.1234)
                             + pair_p_row(offset_on="A", offset_mv=0.1234)),
    "narrow_b": pair_n(w_b=3.6) + pair_p(w_b=1.8) + pair_p_row(w_b=3.6),
    "dead_b_in_pair_n": pair_n(dead="B") + pair_p() + pair_p_row(),
}


@pytest.fixture(scope="module")
def logs():
    """Every case once, two ngspice runs at a time."""
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(run_bench, case, cells) for case, cells in CASES.items()}
        return {case: future.result() for case, future in futures.items()}


def offsets(log):
    return read_figure(log, "vos_n_mv"), read_figure(log, "vos_p_mv"), read_figure(log, "vos_prow_mv")


def test_matched_pairs_read_zero(logs):
    vos_n, vos_p, vos_prow = offsets(logs["matched"])
    assert abs(vos_n) < 1e-4 and abs(vos_p) < 1e-4 and abs(vos_prow) < 1e-4  # 0.1 uV


@pytest.mark.parametrize("case,expected", [("offset_on_a", 1.0), ("offset_on_b", -1.0),
                                           ("off_grid_offset_on_a", 0.1234)])
def test_series_gate_offset_reads_back_within_1uv(logs, case, expected):
    # The device behind the source sees that much less drive, so its own gate must
    # stand that much higher: + behind A, - behind B, for NMOS and PMOS alike.
    # 1 mV is a whole number of sweep steps; 0.1234 mV is not, and tests the interpolation.
    vos_n, vos_p, vos_prow = offsets(logs[case])
    assert vos_n == pytest.approx(expected, abs=1e-3)
    assert vos_p == pytest.approx(expected, abs=1e-3)
    assert vos_prow == pytest.approx(expected, abs=1e-3)


def test_narrower_b_has_the_derived_sign_and_size(logs):
    # B 10 % narrower carries 0.9 of A's current at the same drive, so it needs more:
    # NMOS V(GB) above V(GA) (vos_n < 0), PMOS V(GB) below V(GA) (vos_p > 0).
    # The gate step for a current ratio 1/0.9 is the integral of dln(I) / (gm/Id):
    # gm/Id <= q/kT bounds it below by kT/q ln(1/0.9) = 2.72 mV at 27 C, and
    # gm/Id >= 5 /V in moderate inversion bounds it above by 21 mV.
    vos_n, vos_p, vos_prow = offsets(logs["narrow_b"])
    kt_q = 1.380649e-23 * 300.15 / 1.602176634e-19
    least, most = kt_q * math.log(1 / 0.9) * 1e3, math.log(1 / 0.9) / 5.0 * 1e3
    assert -most < vos_n < -least
    assert least < vos_p < most
    assert least < vos_prow < most


def test_a_pair_with_no_balance_fails_its_figure(logs):
    log = logs["dead_b_in_pair_n"]
    with pytest.raises(AvtError, match="not a number"):
        read_figure(log, "vos_n_mv")
    assert "failed" in log
    assert abs(read_figure(log, "vos_p_mv")) < 1e-4
    assert abs(read_figure(log, "vos_prow_mv")) < 1e-4


def test_reported_gates_balance_the_currents_in_an_op(logs):
    """The gate voltages the bench reports, each on its own gate in an .op, give iref
    in every device to within 1 uV of gate drive (current error over gm)."""
    log = logs["narrow_b"]
    gates = {name: read_figure(log, name)
             for name in ("vga_n", "vgb_n", "vga_p", "vgb_p", "vga_prow", "vgb_prow")}
    cells = CASES["narrow_b"]
    text = (f"* op replay of the narrow_b balance\n"
            f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".param vdd={VDD}\n.temp 27\n" + cells +
            f"Vdd vdd 0 {VDD}\n"
            f"Xn dan dbn gan gbn 0 0 pair_n\nVdan dan 0 {VDD / 2}\nVdbn dbn 0 {VDD / 2}\n"
            f"Vgan gan 0 {gates['vga_n']!r}\nVgbn gbn 0 {gates['vgb_n']!r}\n"
            f"Xp dap dbp gap gbp vdd vdd pair_p\nVdap dap 0 {VDD / 2}\nVdbp dbp 0 {VDD / 2}\n"
            f"Vgap gap 0 {gates['vga_p']!r}\nVgbp gbp 0 {gates['vgb_p']!r}\n"
            f"Xprow daprow dbprow gaprow gbprow vdd vdd pair_p_row\n"
            f"Vdaprow daprow 0 {VDD / 2}\nVdbprow dbprow 0 {VDD / 2}\n"
            f"Vgaprow gaprow 0 {gates['vga_prow']!r}\nVgbprow gbprow 0 {gates['vgb_prow']!r}\n"
            ".control\nset numdgt=10\nop\n"
            "let ia_n = -i(vdan)\nlet ib_n = -i(vdbn)\nlet ia_p = i(vdap)\nlet ib_p = i(vdbp)\n"
            "let ia_prow = i(vdaprow)\nlet ib_prow = i(vdbprow)\n"
            "let gma_n = 4 * @m.xn.xa1.msky130_fd_pr__nfet_01v8_lvt[gm]\n"
            "let gmb_n = 4 * @m.xn.xb1.msky130_fd_pr__nfet_01v8_lvt[gm]\n"
            "let gma_p = 8 * @m.xp.xa1.msky130_fd_pr__pfet_01v8_lvt[gm]\n"
            "let gmb_p = 8 * @m.xp.xb1.msky130_fd_pr__pfet_01v8_lvt[gm]\n"
            "let gma_prow = 4 * @m.xprow.xa1.msky130_fd_pr__pfet_01v8_lvt[gm]\n"
            "let gmb_prow = 4 * @m.xprow.xb1.msky130_fd_pr__pfet_01v8_lvt[gm]\n"
            "print ia_n ib_n ia_p ib_p ia_prow ib_prow gma_n gmb_n gma_p gmb_p gma_prow gmb_prow\n"
            ".endc\n.end\n")
    out = ngspice(RUNS / "narrow_b_op", text)
    for device in ("a_n", "b_n", "a_p", "b_p", "a_prow", "b_prow"):
        current = read_figure(out, f"i{device}")
        gm = read_figure(out, f"gm{device}")
        assert gm > 0
        assert abs(current - IREF) / gm < 1e-6, f"{device}: {current} A, gm {gm} S"
