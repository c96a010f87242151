"""sizing.energy: branches, accounts and checks."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from sizing import core, energy, spice  # noqa: E402
from test_core import PLANNED  # noqa: E402

RUNS = ROOT / "build" / "tests" / "energy"
VDD = 1.2


def measure_names(deck):
    return [line.split()[2] for line in deck.splitlines() if line.startswith("meas tran ")]


# the flattened core

def test_every_terminal_has_a_branch_shared_by_its_fingers():
    lines, branches = energy.flattened(PLANNED)
    instances = [line.split() for line in lines if line.startswith("X")]
    originals = [line.split() for line in core.subcircuit("core", PLANNED, "limited") if line.startswith("X")]
    assert len(instances) == len(originals)
    for flat, original in zip(instances, originals):
        device = original[0][1:].rsplit("_", 1)[0]
        assert flat[1:5] == [f"{device}_{t}" for t in energy.TERMINALS]
        assert [branches[node] for node in flat[1:5]] == original[1:5]
        assert flat[5:] == original[5:]
    assert sum(1 for words in instances if words[1] == "m3_d") == 16
    assert len(branches) == 4 * len({words[0].rsplit("_", 1)[0] for words in instances})


def test_supply_branches_are_those_on_a_supply_or_the_clock():
    _, branches = energy.flattened(PLANNED)
    found = set(energy.supplied(branches))
    assert {"m14_s", "m15_s", "ck1p_s", "ck2p_s", "mrp_s", "mxpm_s", "opp_s", "omp_s", "ck1n_g",
            "ck1p_g", "m3_b", "m5_b"} <= found
    assert not found & {"m3_s", "m5_d", "m6_s", "mip_g", "ck1n_s"}


def test_each_branch_is_in_series_with_a_zero_volt_source(kit):
    deck = energy.deck(PLANNED, "tt", periods=2)
    _, branches = energy.flattened(PLANNED)
    for branch, net in branches.items():
        assert f"\nV{branch} {net} {branch} 0\n" in deck
    for load, net in energy.LOADS.items():
        assert f"\nV{load} {net} {load} 0\n" in deck and f"\nC{load} {load} 0 1e-14\n" in deck


def test_clock_and_inputs_are_those_of_the_tran_deck(kit):
    mine = energy.deck(PLANNED, "ff", periods=3).splitlines()
    bench = core.tran_deck(PLANNED, "ff", periods=3).splitlines()
    pulse = next(line for line in bench if line.startswith("Vclkl "))
    assert f"Vclk clk {pulse.split(' ', 2)[2]}" in mine
    for start in ("Vhalf ", "Binp ", "Binn ", ".tran ", ".lib ", ".temp ", ".param "):
        assert [line for line in mine if line.startswith(start)] == [
            line for line in bench if line.startswith(start)]


def test_every_branch_is_measured_over_the_bench_window(kit):
    deck = energy.deck(PLANNED, "tt", periods=2)
    _, branches = energy.flattened(PLANNED)
    names = measure_names(deck)
    for branch in [*branches, *energy.LOADS]:
        for phase in energy.PHASES:
            assert f"q_{branch}_{phase}" in names
    assert {name for name in names if name.startswith("w_")} == {"w_ck1n_g_net", "w_ck1p_g_net"}
    assert all("from=10n to=30n" in line for line in deck.splitlines() if line.startswith("meas tran "))


def test_unknown_corner_fails(kit):
    with pytest.raises(spice.SpiceError, match="corner 'typ'"):
        energy.deck(PLANNED, "typ")


# reading the output

@pytest.fixture
def log(kit):
    """A log with every measure of the deck at 1 fC (or 1 fJ), CHANGES replacing or, for
    None, dropping a figure."""
    names = measure_names(energy.deck(PLANNED, "tt", periods=2))

    def make(changes=None):
        values = {name: "2.000000e-15 from=  1.00000e-08 to=  3.00000e-08" for name in names}
        values.update(changes or {})
        return "\n".join(f"{name:<20}=  {text}" for name, text in values.items() if text is not None) + "\n"
    return make, names


def read_log(text):
    _, branches = energy.flattened(PLANNED)
    clocked = [b for b, net in branches.items() if net == energy.CLOCK]
    return energy.read(text, [*branches, *energy.LOADS], clocked, 2)


def test_good_log_reads_per_comparison(log):
    make, _ = log
    charges, energies = read_log(make())
    assert charges["m14_s"] == {"net": 1e-15, "eval": 1e-15, "reset": 1e-15}
    assert energies == {"ck1n_g": 1e-15, "ck1p_g": 1e-15}


def test_missing_branch_line_fails(log):
    make, names = log
    assert len(names) > 250
    chosen = [name for name in names
              if name.endswith("_net") or re.match(r"[qw]_(m14_s|m3_b|loadp|ck1p_g)_", name)]
    assert len(chosen) > len(names) / 3
    for name in chosen:
        with pytest.raises(spice.SpiceError, match=re.escape(name)):
            read_log(make({name: None}))


@pytest.mark.parametrize("name", ["q_m3_b_eval", "q_loadp_net", "w_ck1p_g_net", "q_m14_s_net"])
@pytest.mark.parametrize("text", ["1.2.3e-15", "nan", "", "failed", "2.0e-15x"])
def test_garbled_figure_fails(log, name, text):
    make, _ = log
    with pytest.raises(spice.SpiceError, match=name):
        read_log(make({name: text}))


def test_garbled_output_fails(log):
    with pytest.raises(spice.SpiceError, match="no 'q_"):
        read_log("Error: no such vector e_m3_b\n\x00\x7f garbage\n")


# accounts

def made_up():
    """Every branch of the planned core at zero but a few, in C per comparison."""
    _, branches = energy.flattened(PLANNED)
    charges = {b: {"net": 0.0, "eval": 0.0, "reset": 0.0} for b in [*branches, *energy.LOADS]}
    for branch, net in (("m14_s", 60e-15), ("m15_s", 60e-15), ("ck1p_s", 30e-15), ("mrp_s", 10e-15),
                        ("mrm_s", 10e-15), ("opp_s", 5e-15), ("omp_s", 5e-15)):
        charges[branch]["net"] = net
    charges["m3_b"]["eval"] = -20e-15
    charges["m4_b"]["eval"] = -25e-15
    charges["mim_g"]["eval"] = 15e-15
    charges["m5_g"]["reset"] = 12e-15
    charges["loadp"]["eval"] = 4e-15
    return charges, {"ck1n_g": 0.4e-15, "ck1p_g": 0.6e-15}, branches


def part(parts, name):
    [found] = [p for p in parts if p["part"] == name]
    return found["fj"]


def test_sum_is_every_supply_branch_at_its_voltage():
    charges, energies, branches = made_up()
    parts, total = energy.split(charges, energies, branches, VDD)
    # (120 + 30 + 20 + 10) fC x 1.2 V + 1 fJ on the clock pin
    assert total == pytest.approx(217.0)
    assert sum(p["fj"] for p in parts) == pytest.approx(total)
    assert sum(p["pct"] for p in parts) == pytest.approx(100.0)


def test_parts_take_their_share_and_the_rest_closes_each_account():
    charges, energies, branches = made_up()
    parts, _ = energy.split(charges, energies, branches, VDD)
    assert part(parts, "input pair to its n-well") == pytest.approx(54.0)
    assert part(parts, "O1+, latch input gate (MIM)") == pytest.approx(18.0)
    assert part(parts, "pre-amp, rest") == pytest.approx(144.0 - 54.0 - 18.0)
    assert part(parts, "CLKB, M5 gate") == pytest.approx(14.4)
    assert part(parts, "CLKB, first clock inverter") == pytest.approx(36.0 - 14.4)
    assert part(parts, "CLK pin, first clock inverter's gates") == pytest.approx(1.0)
    assert part(parts, "LP, LM through the latch resets") == pytest.approx(24.0)
    assert part(parts, "OUTP, OUTN loads") == pytest.approx(4.8)
    assert part(parts, "output inverters") == pytest.approx(12.0 - 4.8)
    for group in ("pre-amp", "clock", "latch", "outputs", "wells"):
        assert any(p["group"] == group for p in parts)


def test_the_planned_core_has_each_supply_branch_in_one_account():
    _, branches = energy.flattened(PLANNED)
    energy.check_accounts(branches)


def test_a_supply_branch_in_no_account_fails():
    _, branches = energy.flattened(PLANNED)
    with pytest.raises(spice.SpiceError, match="mextra_s on vlat is in no account"):
        energy.check_accounts(dict(branches, mextra_s="vlat"))


def test_an_account_naming_a_branch_the_core_lacks_fails():
    _, branches = energy.flattened(PLANNED)
    del branches["ck2p_s"]
    with pytest.raises(spice.SpiceError, match="ck2p_s, which the core does not have"):
        energy.check_accounts(branches)


def test_a_missing_branch_figure_fails():
    charges, energies, branches = made_up()
    del charges["m6_d"]
    with pytest.raises(spice.SpiceError, match="m6_d"):
        energy.split(charges, energies, branches, VDD)
    charges, energies, branches = made_up()
    del energies["ck1p_g"]
    with pytest.raises(spice.SpiceError, match="ck1p_g"):
        energy.split(charges, energies, branches, VDD)


@pytest.mark.parametrize("order", [(30.0, 31.0), (31.0, 30.0)])
def test_largest_part_is_the_greatest_in_either_order(order):
    parts = [{"part": "a", "fj": order[0]}, {"part": "b", "fj": order[1]}, {"part": "c", "fj": -40.0}]
    assert energy.largest(parts)["part"] == ("a" if order[0] > order[1] else "b")


def test_supply_without_energy_fails():
    charges, energies, branches = made_up()
    for entry in charges.values():
        entry["net"] = 0.0
    with pytest.raises(spice.SpiceError, match="not positive"):
        energy.split(charges, {b: 0.0 for b in energies}, branches, VDD)


def test_no_part_to_pick_fails():
    with pytest.raises(spice.SpiceError):
        energy.largest([])


# the sum against the bench

@pytest.mark.parametrize("ratio", [1.0499, 0.9501, 1.0])
def test_sum_just_inside_five_percent_passes(ratio):
    charges, energies, branches = made_up()
    _, total = energy.split(charges, energies, branches, VDD)
    assert energy.check_sum(total, total / ratio) == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [1.0501, 0.9499])
def test_sum_just_past_five_percent_fails(ratio):
    charges, energies, branches = made_up()
    _, total = energy.split(charges, energies, branches, VDD)
    with pytest.raises(spice.SpiceError, match="past 5 %"):
        energy.check_sum(total, total / ratio)


@pytest.mark.parametrize("bench", [0.0, -200.0])
def test_a_bench_without_energy_fails(bench):
    with pytest.raises(spice.SpiceError, match="not positive"):
        energy.check_sum(217.0, bench)


@pytest.mark.parametrize("argv", [["--corners", "typ"], ["--jobs", "0"]])
def test_a_run_that_cannot_start_fails_and_leaves_no_figures(monkeypatch, tmp_path, argv):
    stale = tmp_path / "energy.json"
    stale.write_text("{}\n")
    monkeypatch.setattr(energy, "RESULT", stale)
    assert energy.main(argv) == 1
    assert not stale.exists()


# eq. 5 extended

PARTS = [{"part": "O1", "fj": 100.0, "eq5": True}, {"part": "clock", "fj": 50.0, "eq5": False}]


@pytest.mark.parametrize("ratio,within", [(1.0999, True), (0.9001, True), (1.1001, False), (0.8999, False)])
def test_eq5_extended_reports_a_miss_past_ten_percent(ratio, within):
    # eq. 5 of 90 fJ and 50 fJ left out: 140 fJ against the bench
    found = energy.extended(PARTS, 90.0, 140.0 / ratio)
    assert found["extended_fj"] == pytest.approx(140.0)
    assert found["extended_over_bench"] == pytest.approx(ratio)
    assert found["eq5_over_modelled"] == pytest.approx(0.9)
    assert found["within_aim"] is within


def test_eq5_extended_without_its_parts_fails():
    with pytest.raises(spice.SpiceError, match="eq. 5 cannot"):
        energy.extended([{"part": "clock", "fj": 50.0, "eq5": False}], 90.0, 140.0)


# a capacitor by hand: C V^2 from the supply each period, C V into the capacitor while the
# clock is high, and C V^2 from a clock source through a resistor

C_F = 100e-15
C_PIN_F = 50e-15


def hand_deck():
    return "\n".join([
        "* energy: capacitor switched each period",
        f"Vdd vdd 0 {VDD}", f"Vclk clk 0 pulse(0 {VDD} 5n 1p 1p 4.999n 10n)",
        "Vcharge vdd charge 0", "Scharge charge top clk 0 swon", "Sdump top 0 0 clk swoff",
        "Vcap top cap 0", f"Ccap cap 0 {C_F:g}",
        "Vpin clk pin 0", "Rpin pin pinc 10k", f"Cpin pinc 0 {C_PIN_F:g}",
        ".model swon sw(vt=0.6 ron=1k roff=1e12)", ".model swoff sw(vt=-0.6 ron=1k roff=1e12)",
        ".tran 5p 30n", ".control", "run",
        *energy.measures(["charge", "cap", "pin"], ["pin"], VDD, 2),
        "echo done = 1", ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def hand():
    print("energy: ngspice, switched capacitor, 2 periods")
    log = spice.run(RUNS / "hand", hand_deck())
    return energy.read(log, ["charge", "cap", "pin"], ["pin"], 2)


def test_supply_gives_c_v_squared_a_period(hand):
    charges, _ = hand
    print(f"supply: {charges['charge']['net'] * VDD * 1e15:.3f} fJ against {C_F * VDD ** 2 * 1e15:.3f} fJ")
    assert charges["charge"]["net"] * VDD == pytest.approx(C_F * VDD ** 2, rel=0.01)
    assert abs(charges["charge"]["reset"]) < 0.01 * C_F * VDD


def test_capacitor_takes_c_v_with_the_clock_high_and_gives_it_back(hand):
    charges, _ = hand
    cap = charges["cap"]
    print(f"capacitor: {cap['eval'] * 1e15:.3f} fC high, {cap['reset'] * 1e15:.3f} fC low")
    assert cap["eval"] == pytest.approx(C_F * VDD, rel=0.01)
    assert cap["reset"] == pytest.approx(-C_F * VDD, rel=0.01)
    assert abs(cap["net"]) < 0.01 * C_F * VDD


def test_clock_source_gives_c_v_squared_through_a_resistor(hand):
    _, energies = hand
    print(f"clock pin: {energies['pin'] * 1e15:.3f} fJ against {C_PIN_F * VDD ** 2 * 1e15:.3f} fJ")
    assert energies["pin"] == pytest.approx(C_PIN_F * VDD ** 2, rel=0.01)


# the planned core on the kit at tt

@pytest.fixture(scope="module")
def planned():
    print("energy: ngspice, energy deck and tran of the planned core at tt, periods=2")
    measured = energy.energy_run(PLANNED, "tt", RUNS / "core_tt", periods=2)
    tran = core.tran(PLANNED, "tt", RUNS / "tran_tt", periods=2)
    branches = {b: net for b, net in measured["branches"].items() if b not in energy.LOADS}
    parts, total = energy.split(measured["charges"], measured["energies"], branches, VDD)
    return parts, total, tran


def test_branches_sum_to_the_bench(planned):
    _, total, tran = planned
    print(f"branches {total:.2f} fJ, bench {tran['energy_fj']:.2f} fJ")
    assert energy.check_sum(total, tran["energy_fj"], limit=0.005)


def test_pre_amp_parts_close_on_its_supply(planned):
    parts, _, tran = planned
    rest = part(parts, "pre-amp, rest")
    pre_amp = sum(p["fj"] for p in parts if p["group"] == "pre-amp")
    print(f"pre-amp {pre_amp:.2f} fJ against the bench's {tran['parts_fj']['vpre']:.2f} fJ, rest {rest:.3f} fJ")
    assert pre_amp == pytest.approx(tran["parts_fj"]["vpre"], rel=0.005)
    assert abs(rest) < 0.01 * pre_amp
