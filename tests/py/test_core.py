"""sizing.core: decks, readers and runs of the comparator core."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import core, spice  # noqa: E402

RUNS = ROOT / "build" / "tests" / "core"
PLANNED = dict(core.DEFAULT_SIZES, in_w=6.77, in_fingers=16, in_l=0.35, tail_x=4, lim_l=0.35,
               lin_l=0.5, lin_w=2)
SWING_V = 0.27
PINS = "vdd vss clk inp inn outp outn o1p o1m lp lm clkb vclk vpre vlat vout"


def instances(lines):
    """The kit instances of a subcircuit, by device name, one entry a finger."""
    found = {}
    for line in lines:
        if not line.startswith("X"):
            continue
        name, drain, gate, source, body, model, *rest = line.split()
        values = dict(item.split("=") for item in rest)
        found.setdefault(name[1:].rsplit("_", 1)[0], []).append({
            "drain": drain, "gate": gate, "source": source, "body": body, "model": model,
            "w": float(values["W"]), "l": float(values["L"])})
    return found


# the subcircuit

def test_pins_are_in_the_order_the_benches_use():
    for tail in ("limited", "conventional"):
        lines = core.subcircuit("core", PLANNED, tail)
        assert lines[0] == f".subckt core {PINS}"
        assert lines[-1] == ".ends core"


def test_limited_tail_has_limiters_gated_by_o1_and_a_double_switch():
    found = instances(core.subcircuit("core", PLANNED, "limited"))
    for name, gate in (("m14", "o1m"), ("m15", "o1p")):
        [limiter] = found[name]
        assert limiter == {"drain": "t", "gate": gate, "source": "vpre", "body": "vdd",
                           "model": "sky130_fd_pr__pfet_01v8_lvt", "w": 4, "l": 0.35}
    [switch] = found["m5"]
    assert (switch["drain"], switch["gate"], switch["source"]) == ("cs", "clkb", "t")
    assert switch["w"] == 2 * PLANNED["tail_x"] and switch["l"] == PLANNED["tail_l"]


def test_conventional_tail_is_one_switch_of_width_x():
    found = instances(core.subcircuit("core", PLANNED, "conventional"))
    assert "m14" not in found and "m15" not in found
    assert not any(d["gate"] in ("o1p", "o1m") and d["drain"] == "t" for group in found.values()
                   for d in group)
    [switch] = found["m5"]
    assert (switch["drain"], switch["gate"], switch["source"]) == ("cs", "clkb", "vpre")
    assert switch["w"] == PLANNED["tail_x"]


def test_input_pair_is_one_instance_a_finger():
    found = instances(core.subcircuit("core", PLANNED, "limited"))
    for name, gate, drain in (("m3", "inp", "o1p"), ("m4", "inn", "o1m")):
        assert len(found[name]) == 16
        assert all(d == {"drain": drain, "gate": gate, "source": "cs", "body": "vdd",
                         "model": "sky130_fd_pr__pfet_01v8_lvt", "w": 6.77, "l": 0.35}
                   for d in found[name])


@pytest.mark.parametrize("tail", ["limited", "conventional"])
def test_latch_inputs_are_gated_by_o1_in_series_below_the_cross_coupled_nmos(tail):
    found = instances(core.subcircuit("core", PLANNED, tail))
    for inputs, cross, node, other, gate in (("mip", "mxnp", "lp", "lm", "o1m"),
                                              ("mim", "mxnm", "lm", "lp", "o1p")):
        [lower], [upper] = found[inputs], found[cross]
        assert (lower["gate"], lower["source"]) == (gate, "vss")
        assert lower["model"] == "sky130_fd_pr__nfet_01v8_lvt"
        assert (lower["w"], lower["l"]) == (2, 0.5)
        assert (upper["drain"], upper["gate"]) == (node, other)
        assert upper["source"] == lower["drain"]
        assert lower["drain"] not in ("lp", "lm", "vss")


def test_unknown_tail_fails():
    with pytest.raises(spice.SpiceError, match="tail 'folded'"):
        core.subcircuit("core", PLANNED, "folded")


def test_unknown_device_fails():
    with pytest.raises(spice.SpiceError, match="nokit"):
        core.mos("m1", "d", "g", "s", "b", "nokit", 1.0, 0.15)


@pytest.mark.parametrize("make", [
    lambda: core.head("typ", "core"),
    lambda: core.tran_deck(PLANNED, "typ", periods=2),
    lambda: core.cv_deck(PLANNED, "typ", [0.6]),
    lambda: core.bias_deck(PLANNED, "typ", o1_latch=0.6, vthp_latch=0.45),
    lambda: core.read_tran("", "typ", periods=2),
])
def test_unknown_corner_fails(kit, make):
    with pytest.raises(spice.SpiceError, match="corner 'typ'"):
        make()


# the tran deck

def measures(deck):
    """Each measure of DECK by name: its kind and its remaining words."""
    found = {}
    for line in deck.splitlines():
        if line.startswith("meas tran "):
            name, kind, *rest = line.split()[2:]
            found[name] = (kind, rest)
    return found


def keywords(words):
    """The key=value words of a measure, by key."""
    values = {}
    for word in words:
        key, _, value = word.partition("=")
        if value:
            values[key] = value
    return values


def nanoseconds(text):
    assert text.endswith("n"), text
    return float(text[:-1])


def test_tran_deck_samples_each_period_before_the_clock_falls(kit):
    deck = core.tran_deck(PLANNED, "tt", periods=2)
    assert f".lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt\n" in deck
    decisions = {name: keywords(rest) for name, (kind, rest) in measures(deck).items()
                 if name.startswith("dec_lim_")}
    assert len(decisions) >= 2
    for k in range(len(decisions)):
        assert nanoseconds(decisions[f"dec_lim_{k}_v"]["at"]) == pytest.approx(10 * (k + 1) - 0.1)


def test_energy_window_is_whole_periods_after_the_first(kit):
    deck = core.tran_deck(PLANNED, "tt", periods=2)
    stop = nanoseconds(next(line.split()[2] for line in deck.splitlines() if line.startswith(".tran ")))
    energies = {name: keywords(rest) for name, (kind, rest) in measures(deck).items()
                if name.startswith("energy_")}
    assert len(energies) == 2 * 6

    # The run starts from its reset operating point, where no latch node needs recharging,
    # so a window over the first period counts one reset short.
    for name, window in energies.items():
        low, high = nanoseconds(window["from"]), nanoseconds(window["to"])
        assert (low, high) == (stop - 20, stop), name
        assert low >= 10, name


# read_tran on written logs

@pytest.fixture
def tran_log(kit):
    """A tran run's output, a figure for each measure of the deck; CHANGES replaces a
    figure's text, or drops it for None. ENERGIES are over the whole window."""
    def make(periods=2, changes=None, energies=(240e-15, 400e-15)):
        values = {}
        for name, (kind, rest) in measures(core.tran_deck(PLANNED, "tt", periods=periods)).items():
            label, index = name.split("_")[1:3]
            energy = energies[0] if label == "lim" else energies[1]
            window = keywords(rest)
            if name.startswith("energy_"):
                share = 1 if index == "j" else 1 / 10
                values[name] = (f"{energy * share:.6e} from=  {nanoseconds(window['from']) * 1e-9:.5e} "
                                f"to=  {nanoseconds(window['to']) * 1e-9:.5e}")
            elif name.startswith("delay_"):
                delay = 1.0e-9 if label == "lim" else 0.8e-9
                values[name] = f"{delay:.6e} targ=  {6.01e-09:.6e} trig=  {5.01e-09:.6e}"
            elif name.startswith("o1_end_"):
                values[name] = "1.000000e+00"
            elif name.startswith(("edge_", "split_", "crossed_")):
                delay = 1.0e-9 if label == "lim" else 0.8e-9
                edge = 5e-9 + 10e-9 * int(index)
                at = {"edge": edge, "split": edge + 0.7 * delay, "crossed": edge + delay}[name.split("_")[0]]
                values[name] = f"{at:.6e}"
            else:
                assert name.startswith("dec_") and kind == "find", name
                values[name] = "1.200000e+00" if int(index) % 2 == 0 else "-1.200000e+00"
        values.update(changes or {})
        lines = [f"{name:<20}=  {text}" for name, text in values.items() if text is not None]
        return "\n".join(["No. of Data Rows : 4017", *lines, "done = 1"]) + "\n"
    return make


def test_split_parts_come_from_their_own_slowest_periods(tran_log):
    # period 1 is slowest before dV0, period 2 after it
    changes = {"split_lim_0_s": f"{5e-9 + 0.9e-9:.6e}", "split_lim_1_s": f"{15e-9 + 0.3e-9:.6e}"}
    result = core.read_tran(tran_log(changes=changes), "tt", periods=2)
    assert result["t_dv0_ns"] == pytest.approx(0.9)
    assert result["t_regen_ns"] == pytest.approx(0.7)
    assert result["t_dv0_conv_ns"] == pytest.approx(0.56)
    assert result["t_regen_conv_ns"] == pytest.approx(0.24)


@pytest.mark.parametrize("at", [4.99e-9, 6.01e-9])
def test_split_outside_its_period_fails(tran_log, at):
    with pytest.raises(spice.SpiceError, match="split at"):
        core.read_tran(tran_log(changes={"split_lim_0_s": f"{at:.6e}"}), "tt", periods=2)


def test_missing_split_fails(tran_log):
    with pytest.raises(spice.SpiceError, match="split_conv_1_s"):
        core.read_tran(tran_log(changes={"split_conv_1_s": None}), "tt", periods=2)


def names(periods, start):
    deck = core.tran_deck(PLANNED, "tt", periods=periods)
    return [name for name in measures(deck) if name.startswith(start)]


def test_good_log_reads_back(tran_log):
    result = core.read_tran(tran_log(), "tt", periods=2)
    assert result["energy_fj"] == pytest.approx(120.0)
    assert result["energy_conv_fj"] == pytest.approx(200.0)
    assert result["delay_ns"] == pytest.approx(1.0) and result["delay_conv_ns"] == pytest.approx(0.8)
    assert result["parts_fj"]["vpre"] == pytest.approx(12.0)
    assert result["parts_fj"]["wells"] == pytest.approx(120.0 - 5 * 12.0)


def test_saving_is_one_minus_the_energy_ratio(tran_log):
    # 131.1265 / 236.7195 = 0.553931
    result = core.read_tran(tran_log(energies=(262.253e-15, 473.439e-15)), "tt", periods=2)
    assert result["energy_fj"] == pytest.approx(131.1265)
    assert result["saving_pct"] == pytest.approx(44.6068, abs=1e-3)


@pytest.mark.parametrize("order", [(1.2, 1.7), (1.7, 1.2)])
def test_delay_is_the_worst_period(tran_log, order):
    lim, conv = names(2, "delay_lim_")[-2:], names(2, "delay_conv_")[-2:]
    changes = {lim[0]: f"{order[0]}e-9", lim[1]: f"{order[1]}e-9",
               conv[0]: f"{order[0] - 0.3:.1f}e-9", conv[1]: f"{order[1] - 0.3:.1f}e-9"}
    result = core.read_tran(tran_log(changes=changes), "tt", periods=2)
    assert result["delay_ns"] == pytest.approx(1.7)
    assert result["delay_conv_ns"] == pytest.approx(1.4)


@pytest.mark.parametrize("periods", [2, 3])
def test_wrong_decision_in_any_period_fails(tran_log, periods):
    decisions = names(periods, "dec_")
    assert len(decisions) >= 2 * periods
    for name in decisions:
        positive = int(name.split("_")[2]) % 2 == 0
        with pytest.raises(spice.SpiceError, match="period"):
            core.read_tran(tran_log(periods, {name: "-1.2" if positive else "1.2"}), "tt", periods=periods)


def test_undecided_period_fails(tran_log):
    for name in names(2, "dec_"):
        positive = int(name.split("_")[2]) % 2 == 0
        for text in ("0.59", "0.0") if positive else ("-0.59", "-1e-3"):
            with pytest.raises(spice.SpiceError, match="period"):
                core.read_tran(tran_log(changes={name: text}), "tt", periods=2)


def test_decision_past_half_vdd_passes(tran_log):
    changes = {name: "0.61" if int(name.split("_")[2]) % 2 == 0 else "-0.61" for name in names(2, "dec_")}
    assert core.read_tran(tran_log(changes=changes), "tt", periods=2)["delay_ns"] == pytest.approx(1.0)


@pytest.mark.parametrize("text", ["failed", None])
def test_failed_or_missing_measure_fails(tran_log, text):
    every = list(measures(core.tran_deck(PLANNED, "tt", periods=2)))
    assert len(every) > 12
    for name in every:
        with pytest.raises(spice.SpiceError, match=name):
            core.read_tran(tran_log(changes={name: text}), "tt", periods=2)


@pytest.mark.parametrize("name,text", [("delay_lim_1_s", "1.2.3e-09"), ("energy_conv_j", "2.4e-13x"),
                                       ("dec_lim_1_v", "nan"), ("energy_lim_vpre_j", "inf"),
                                       ("energy_lim_j", "")])
def test_garbled_number_fails(tran_log, name, text):
    with pytest.raises(spice.SpiceError, match=name):
        core.read_tran(tran_log(changes={name: text}), "tt", periods=2)


@pytest.mark.parametrize("name,text", [("energy_lim_j", "0.0"), ("energy_lim_j", "-1e-15"),
                                       ("energy_conv_j", "0")])
def test_non_positive_energy_fails(tran_log, name, text):
    with pytest.raises(spice.SpiceError, match="not positive"):
        core.read_tran(tran_log(changes={name: text}), "tt", periods=2)


# charge_equivalent

def test_charge_equivalent_of_a_constant_is_the_constant():
    curve = [(0.0, 5.0), (0.6, 5.0), (1.2, 5.0)]
    assert core.charge_equivalent(curve, 0.3, 0.9) == pytest.approx(5.0)


def test_charge_equivalent_of_a_ramp_is_its_middle():
    curve = [(0.0, 10.0), (0.5, 20.0), (1.0, 30.0)]
    assert core.charge_equivalent(curve, 0.0, 1.0) == pytest.approx(20.0)
    assert core.charge_equivalent(curve, 0.25, 1.0) == pytest.approx(22.5)


def test_charge_equivalent_from_between_two_points():
    # 10 v from 0.5 to 1, then 10 to 2: (3.75 + 10) / 1.5
    curve = [(0.0, 0.0), (1.0, 10.0), (2.0, 10.0)]
    assert core.charge_equivalent(curve, 0.5, 2.0) == pytest.approx(13.75 / 1.5)


def test_charge_equivalent_over_the_top_of_a_sweep():
    vdd = 1.2
    curve = [(vdd * k / 24, 100.0 * vdd * k / 24) for k in range(25)]
    assert core.charge_equivalent(curve, vdd - SWING_V, vdd) == pytest.approx(100.0 * (vdd - SWING_V / 2))


@pytest.mark.parametrize("low,high", [(-0.1, 1.0), (0.5, 1.3), (-0.5, -0.1)])
def test_swing_off_the_curve_fails(low, high):
    with pytest.raises(spice.SpiceError, match="leaves the curve"):
        core.charge_equivalent([(0.0, 1.0), (0.6, 2.0), (1.2, 3.0)], low, high)


@pytest.mark.parametrize("low,high", [(0.5, 0.5), (0.9, 0.5)])
def test_empty_swing_fails(low, high):
    with pytest.raises(spice.SpiceError, match="empty swing"):
        core.charge_equivalent([(0.0, 1.0), (0.6, 2.0), (1.2, 3.0)], low, high)


# latch_gain on written logs

@pytest.fixture
def gain_log(kit, monkeypatch):
    """latch_gain at tt on a written log with the bracket's two decisions and the balance."""
    def make(vos_mv, low_v=-1.2, high_v=1.2):
        log = f"end_low_v = {low_v}\nend_high_v = {high_v}\nvos_mv = {vos_mv}\ndone = 1\n"
        monkeypatch.setattr(spice, "run", lambda folder, deck: log)
        return core.latch_gain(PLANNED, "tt", kit / "gain", offset_v=0.02, bracket_mv=20.0)
    return make


# The edge is 20 mV less 2^-10 of it (19.98047 mV). A balance past the bracket leaves the
# 14 halvings 1.2 uV inside it, at 19.9988 mV.
@pytest.mark.parametrize("vos_mv", [19.98, -19.98, 0.5, -0.5])
def test_balance_inside_the_bracket_gives_the_gain(gain_log, vos_mv):
    assert gain_log(vos_mv) == {"vos_mv": vos_mv, "gain": pytest.approx(20.0 / abs(vos_mv))}


@pytest.mark.parametrize("vos_mv", [19.981, -19.981, 19.9988, -19.9988, 20.0, -20.0])
def test_balance_at_the_bracket_edge_fails(gain_log, vos_mv):
    with pytest.raises(spice.SpiceError, match="at the bracket's edge"):
        gain_log(vos_mv)


@pytest.mark.parametrize("low_v,high_v", [(-0.59, 1.2), (-1.2, 0.59), (1.2, -1.2)])
def test_bracket_that_does_not_hold_the_balance_fails(gain_log, low_v, high_v):
    with pytest.raises(spice.SpiceError, match="does not hold the balance"):
        gain_log(5.0, low_v, high_v)


def test_bracket_decided_past_half_vdd_holds(gain_log):
    assert gain_log(5.0, -0.61, 0.61)["gain"] == pytest.approx(4.0)


# one tran on the kit at tt

@pytest.fixture(scope="module")
def planned_tran():
    folder = RUNS / "tran_tt"
    print("core: ngspice, tran of both tails at tt, periods=2")
    result = core.tran(PLANNED, "tt", folder, periods=2)
    return result, (folder / "run.log").read_text()


def test_both_tails_decide_with_the_sign_of_vid(planned_tran):
    _, log = planned_tran
    decisions = names(2, "dec_")
    assert len(decisions) >= 4
    for name in decisions:
        positive = int(name.split("_")[2]) % 2 == 0
        decision = spice.figure(log, name)
        print(f"{name}: {decision:+.3f} V for {'+' if positive else '-'}1 mV")
        assert decision > 0.6 if positive else decision < -0.6


def test_limited_tail_saves_energy(planned_tran):
    result, _ = planned_tran
    print(f"energy {result['energy_fj']:.1f} fJ limited, {result['energy_conv_fj']:.1f} fJ "
          f"conventional, saving {result['saving_pct']:.1f} %")
    assert result["saving_pct"] > 0


def test_delay_is_plausible(planned_tran):
    result, _ = planned_tran
    print(f"delay {result['delay_ns']:.3f} ns limited, {result['delay_conv_ns']:.3f} ns conventional")
    assert 0.2 < result["delay_ns"] < 3 and 0.2 < result["delay_conv_ns"] < 3


def test_wells_draw_no_energy_over_whole_periods(planned_tran):
    result, _ = planned_tran
    for key, total in (("parts_fj", result["energy_fj"]), ("parts_conv_fj", result["energy_conv_fj"])):
        wells = result[key]["wells"]
        print(f"{key}: wells {wells:.2f} fJ of {total:.1f} fJ")
        assert abs(wells) < 0.02 * total


# charge on O1 by a slow common-mode ramp

def ramp_deck(sizes, corner, ramp_ns):
    _, vdd, _ = spice.corner(corner)
    low = vdd - SWING_V
    lines = core.head(corner, f"core O1 ramp, {corner}")
    lines += core.subcircuit("core_limited", sizes, "limited")
    lines += [f"Vdd vdd 0 {vdd}", f"Vclk clk 0 {vdd}", f"Vinp inp 0 {core.VCM}", f"Vinn inn 0 {core.VCM}",
              "X1 vdd 0 clk inp inn outp outn o1p o1m lp lm clkb vdd vdd vdd vdd core_limited",
              f"Vramp o1 0 pwl(0 {low:.6g} {ramp_ns:g}n {vdd:.6g} {2 * ramp_ns:g}n {low:.6g})",
              "Vo1p o1 o1p 0", "Vo1m o1 o1m 0",
              f".tran 0.5n {2 * ramp_ns:g}n", ".control", "run",
              f"meas tran charge_up_c integ i(Vo1p) from=0 to={ramp_ns:g}n",
              f"meas tran charge_down_c integ i(Vo1p) from={ramp_ns:g}n to={2 * ramp_ns:g}n",
              "echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def o1_capacitance():
    print("core: ngspice, C(v) on O1+ and O1 ramped up and down over 100 ns each, at tt")
    _, vdd, _ = spice.corner("tt")
    with ThreadPoolExecutor(max_workers=2) as pool:
        curve = pool.submit(core.cv, PLANNED, "tt", RUNS / "cv_tt")
        ramp = pool.submit(spice.run, RUNS / "ramp_tt", ramp_deck(PLANNED, "tt", 100))
        curve, log = curve.result(), ramp.result()
    from_cv = core.charge_equivalent(curve, vdd - SWING_V, vdd)

    # The pair's tail current flows into O1+ all along the ramp; the same ramp back down
    # takes it again, so the difference of the two charges is twice the capacitor's.
    up, down = spice.figure(log, "charge_up_c"), spice.figure(log, "charge_down_c")
    from_ramp = (up - down) / 2 / SWING_V * 1e15
    print(f"charge up {up * 1e15:.2f} fC, down {down * 1e15:.2f} fC; "
          f"C on O1+ {from_cv:.1f} fF from C(v), {from_ramp:.1f} fF from the ramp")
    return from_cv, from_ramp


def test_charge_equivalent_matches_a_ramp(o1_capacitance):
    from_cv, from_ramp = o1_capacitance
    assert from_cv == pytest.approx(from_ramp, rel=0.25)


def test_charge_equivalent_matches_a_ramp_closely(o1_capacitance):
    from_cv, from_ramp = o1_capacitance
    assert from_cv == pytest.approx(from_ramp, rel=0.10)


# tail current by its own deck

def tail_deck(sizes, corner):
    _, vdd, _ = spice.corner(corner)
    lines = core.head(corner, f"core tail current, {corner}")
    lines += core.subcircuit("core_limited", sizes, "limited")
    lines += [f"Vdd vdd 0 {vdd}", f"Vclk clk 0 {vdd}", f"Vinp inp 0 {core.VCM}", f"Vinn inn 0 {core.VCM}",
              "Vpre vdd vpre 0",
              "X1 vdd 0 clk inp inn outp outn o1p o1m lp lm clkb vdd vpre vdd vdd core_limited",
              "Vo1p o1p 0 0", "Vo1m o1m 0 0",
              ".control", "op",
              "let value = i(Vpre)", "echo supply_a = $&value",
              "let value = i(Vo1p) + i(Vo1m)", "echo o1_a = $&value",
              "echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_bias_tail_current_matches_its_own_deck():
    print("core: ngspice, bias and a tail-current op at tt")
    with ThreadPoolExecutor(max_workers=2) as pool:
        figures = pool.submit(core.bias, PLANNED, "tt", RUNS / "bias_tt", o1_latch=0.6, vthp_latch=0.45)
        log = pool.submit(spice.run, RUNS / "tail_tt", tail_deck(PLANNED, "tt"))
        figures, log = figures.result(), log.result()
    supply, o1 = spice.figure(log, "supply_a"), spice.figure(log, "o1_a")
    print(f"tail {figures['itail_a'] * 1e6:.2f} uA from bias, {supply * 1e6:.2f} uA through vpre, "
          f"{o1 * 1e6:.2f} uA into the O1 sources")
    assert figures["itail_a"] == pytest.approx(supply, rel=0.10)
    assert o1 == pytest.approx(supply, rel=0.02)
