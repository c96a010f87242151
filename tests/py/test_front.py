"""Round 2 front of the sizing study"""

import json

import pytest

from sizing import core, first_layout, front

BASE = dict(core.DEFAULT_SIZES, in_w=7.04, in_l=0.35, in_fingers=16, tail_x=7.0, lim_l=0.35, lin_w=6.0)

CALIBRATION = {
    "generated_by": "test",
    "split": {c: {"schematic": {"t_dv0_ns": 1.0, "t_regen_ns": 0.4},
                  "extracted": {"t_dv0_ns": r, "t_regen_ns": 0.8}} for c, r in (("tt", 1.8), ("ss", 1.6), ("ff", 1.8))},
    "latch": {cell: {c: {"schematic_ps": 100.0, "extracted_ps": ratio * 100.0} for c in ("tt", "ss", "ff")}
              for cell, ratio in (("lat", 2.0), ("lat_2x", 1.7), ("lat_4x", 1.5), ("lat_8x", 1.4))},
}


def candidate(name="p", delay=2.5, energy=250.0, savings=(30.0, 25.0, 35.0), area=590.0, knobs=None):
    knobs = knobs or front.knobs_of(BASE)
    corners = {c: {"delay_ns": 1.0, "energy_fj": energy if c == "ff" else 200.0, "saving_pct": s,
                   "t_dv0_ns": 1.0, "t_regen_ns": 0.3}
               for c, s in zip(("tt", "ss", "ff"), savings)}
    return {"name": name, "knobs": knobs, "corners": corners, "derated_ss_ns": delay, "area_um2": area}


SIGMAS = {"1 0.35": 2.1}


# knobs and sizes

def test_round_one_sits_on_the_grid_and_gives_back_its_sizes():
    knobs = front.knobs_of(BASE)
    assert front.sizes_of(knobs, BASE) == BASE


def test_pair_area_scales_the_gate_area_and_l_keeps_it():
    knobs = dict(front.knobs_of(BASE), area=0.8, in_l=0.5)
    sizes = front.sizes_of(knobs, BASE)
    assert sizes["in_w"] * sizes["in_l"] == pytest.approx(7.04 * 0.35 * 0.8, rel=2e-3)
    assert sizes["in_w"] == pytest.approx(round(sizes["in_w"], 2))


def test_latch_scale_moves_both_cross_coupled_widths():
    sizes = front.sizes_of(dict(front.knobs_of(BASE), latch=4), BASE)
    assert (sizes["xn_w"], sizes["xp_w"]) == (4.0, 3.36)


def test_clock_inverters_take_their_own_widths():
    sizes = front.sizes_of(dict(front.knobs_of(BASE), ck1=(2.0, 4.0), ck2=(0.42, 0.84)), BASE)
    assert (sizes["clk1_n_w"], sizes["clk1_p_w"], sizes["clk2_n_w"], sizes["clk2_p_w"]) == (2.0, 4.0, 0.42, 0.84)


def test_sample_is_fixed_by_its_seed():
    assert front.sample(20) == front.sample(20)
    assert front.sample(20, seed=1) != front.sample(20, seed=2)
    for knobs in front.sample(50):
        assert all(knobs[name] in values for name, values in front.KNOBS.items())


def test_neighbours_move_two_or_three_knobs_one_step():
    start = dict(front.knobs_of(BASE), tail_x=8.0, area=0.8)
    for moved in front.neighbours(start, 12, seed=3):
        changed = [name for name in front.KNOBS if moved[name] != start[name]]
        assert 1 <= len(changed) <= 3
        for name in changed:
            values = front.KNOBS[name]
            assert abs(values.index(moved[name]) - values.index(start[name])) == 1


# derating

def test_derating_takes_each_part_by_its_own_ratio():
    figures = {"t_dv0_ns": 2.0, "t_regen_ns": 0.5}
    assert front.derated(figures, CALIBRATION, "ss", 1) == pytest.approx(2.0 * 1.6 + 0.5 * 2.0)
    assert front.derated(figures, CALIBRATION, "ss", 4) == pytest.approx(2.0 * 1.6 + 0.5 * 1.5)


def test_derating_a_missed_run_gives_no_delay():
    assert front.derated({"missed": "no decision"}, CALIBRATION, "ss", 1) is None


def test_derating_without_the_latch_fails():
    calibration = json.loads(json.dumps(CALIBRATION))
    del calibration["latch"]["lat_2x"]
    with pytest.raises(front.FrontError, match="lat_2x"):
        front.derated({"t_dv0_ns": 1.0, "t_regen_ns": 1.0}, calibration, "ss", 2)


def test_derating_with_a_zero_ratio_fails():
    calibration = json.loads(json.dumps(CALIBRATION))
    calibration["split"]["ss"]["extracted"]["t_dv0_ns"] = 0.0
    with pytest.raises(front.FrontError, match="not positive"):
        front.derated({"t_dv0_ns": 1.0, "t_regen_ns": 1.0}, calibration, "ss", 1)


# rules

def test_a_point_inside_every_rule_misses_nothing():
    assert front.verdict(candidate(), SIGMAS) == []


@pytest.mark.parametrize("change,miss", [
    ({"delay": 2.701}, "delay"), ({"area": 600.01}, "box"),
    ({"savings": (30.0, 14.99, 35.0)}, "saving"), ({"savings": (14.99, 25.0, 35.0)}, "saving"),
])
def test_just_past_a_rule_misses_it(change, miss):
    misses = front.verdict(candidate(**change), SIGMAS)
    assert len(misses) == 1 and misses[0].startswith(miss)


def test_just_inside_the_rules_misses_nothing():
    assert front.verdict(candidate(delay=2.7, area=600.0, savings=(15.0, 15.0, 15.0)), {"1 0.35": 2.2}) == []


def test_sigma_just_past_its_rule_misses_it():
    misses = front.verdict(candidate(), {"1 0.35": 2.201})
    assert misses == ["sigma 2.20 mV"]


def test_missing_figures_are_misses():
    point = candidate()
    point["derated_ss_ns"], point["area_um2"] = None, None
    del point["corners"]["tt"]
    misses = front.verdict(point, {})
    assert [m.split()[0] for m in misses] == ["sigma:", "delay:", "saving:", "box:"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_energy_picks_the_lighter_in_either_order(order):
    points = [candidate("light", energy=240.0), candidate("heavy", energy=260.0)]
    assert front.least_energy([points[k] for k in order])["name"] == "light"


def test_pareto_keeps_only_points_beaten_on_neither_axis():
    points = [candidate("a", delay=2.0, energy=300.0), candidate("b", delay=2.5, energy=250.0),
              candidate("c", delay=2.6, energy=280.0), candidate("d", delay=3.0, energy=240.0)]
    for order in (points, points[::-1]):
        assert [p["name"] for p in front.pareto(order)] == ["a", "b", "d"]


def test_choose_takes_the_lightest_point_that_meets_every_rule():
    points = [candidate("fast", delay=2.0, energy=300.0), candidate("light", delay=2.6, energy=250.0),
              candidate("lighter_but_slow", delay=2.8, energy=230.0)]
    for p in points:
        p["misses"] = front.verdict(p, SIGMAS)
    chosen, met = front.choose(points)
    assert (chosen["name"], met) == ("light", True)


def test_choose_falls_back_to_the_fastest_when_no_point_meets_the_aim():
    points = [candidate("slow", delay=3.2, energy=230.0), candidate("faster", delay=2.9, energy=260.0),
              candidate("fast_but_big", delay=2.8, area=650.0)]
    for p in points:
        p["misses"] = front.verdict(p, SIGMAS)
    chosen, met = front.choose(points)
    assert (chosen["name"], met) == ("faster", False)


@pytest.mark.parametrize("reverse", [False, True])
def test_fallback_takes_the_lightest_within_five_percent_of_the_fastest(reverse):
    points = [candidate("fastest", delay=4.0, energy=300.0), candidate("near_light", delay=4.19, energy=280.0),
              candidate("past_band_lighter", delay=4.21, energy=250.0)]
    if reverse:
        points.reverse()
    for p in points:
        p["misses"] = front.verdict(p, SIGMAS)
    assert [p["name"] for p in front.ranked(points)] == ["near_light", "fastest", "past_band_lighter"]


def test_choose_with_no_usable_point_fails():
    points = [candidate("big", area=700.0)]
    for p in points:
        p["misses"] = front.verdict(p, SIGMAS)
    with pytest.raises(front.FrontError):
        front.choose(points)


# kept runs

def test_a_kept_run_is_not_run_again(tmp_path, monkeypatch):
    calls = []

    def fake_run(folder, deck):
        calls.append(folder)
        raise front.spice.SpiceError("period 2 decided +0.100 V for Vid -1 mV")

    monkeypatch.setattr(front.spice, "run", fake_run)
    first = front.run(BASE, "ss", tmp_path / "run", cache=tmp_path / "cache")
    second = front.run(BASE, "ss", tmp_path / "run", cache=tmp_path / "cache")
    assert first == second and "missed" in first
    assert len(calls) == 1


def test_a_run_that_fails_for_another_reason_is_not_kept(tmp_path, monkeypatch):
    def fake_run(folder, deck):
        raise front.spice.SpiceError("ngspice exited 1")

    monkeypatch.setattr(front.spice, "run", fake_run)
    with pytest.raises(front.spice.SpiceError):
        front.run(BASE, "ss", tmp_path / "run", cache=tmp_path / "cache")
    assert not (tmp_path / "cache").exists()


@pytest.mark.parametrize("reverse", [False, True])
def test_promising_puts_points_within_the_aim_first_lightest_then_the_rest_fastest(reverse):
    points = [candidate("slow", delay=3.5), candidate("slower", delay=4.0),
              candidate("heavy", delay=2.5, energy=300.0), candidate("light", delay=2.6, energy=240.0),
              candidate("no_saving", delay=2.0, savings=(30.0, 10.0, 35.0))]
    if reverse:
        points.reverse()
    assert [p["name"] for p in front.promising(points, SIGMAS)] == ["light", "heavy", "slow", "slower"]


def test_promising_leaves_out_a_point_with_no_decision_at_ss():
    point = candidate("undecided")
    point["derated_ss_ns"] = None
    assert front.promising([point], SIGMAS) == []


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_derating_gives_the_first_layouts_extracted_delay_within_5_percent(corner):
    calibration = first_layout.load()
    split = calibration["split"][corner]
    derated = front.derated(split["schematic"], calibration, corner, 1)
    print(f"{corner}: derated {derated:.3f} ns, extracted {split['extracted']['delay_ns']:.3f} ns")
    assert derated == pytest.approx(split["extracted"]["delay_ns"], rel=0.05)


# the library's latch budget

BUDGET = {"delay_limit_ns": 3.0, "rounding_ps": 10.0, "ss": {"tau_ps": 150.0, "log": 1.5}}


@pytest.mark.parametrize("delay,missed", [(2.9099, False), (2.9101, True)])
def test_latch_budget_just_inside_and_just_past(delay, missed):
    # allowed 150 + (3 - 2.91) / 1.5 = 210 ps, less the extracted 200 and 10 of rounding
    point = candidate()
    point["corners"] = {"ss": dict(point["corners"]["ss"], delay_ns=delay)}
    misses = front.verdict(point, SIGMAS, ("ss",), BUDGET, CALIBRATION)
    assert any(m.startswith("latch budget") for m in misses) == missed


def test_latch_budget_takes_the_wider_latch_at_its_own_taus():
    calibration = json.loads(json.dumps(CALIBRATION))
    calibration["latch"]["lat_2x"]["ss"] = {"schematic_ps": 50.0, "extracted_ps": 90.0}
    slack = front.latch_slack({"delay_ns": 2.91}, "ss", 2, BUDGET, calibration)
    assert slack == pytest.approx(75.0 + 60.0 - 90.0 - 10.0)


def test_no_budget_sets_no_rule():
    assert front.latch_slack({"delay_ns": 2.99}, "ss", 1, None, CALIBRATION) is None
    assert front.latch_slack({"delay_ns": 2.99}, "tt", 1, BUDGET, CALIBRATION) is None


# the committed record

RECORD = {"seed": 1, "start": "a", "chosen": "b", "fronts": {"1 0.35": ["a", "b"]},
          "points": {"a": {"knobs": {"tail_x": 7.0}, "misses": []}, "b": {"knobs": {"tail_x": 5.0}, "misses": ["x"]}}}


def test_the_record_reads_back_a_point_a_line(tmp_path):
    path = tmp_path / "front.json"
    front.write_record(RECORD, "test run", path)
    assert len(path.read_text().splitlines()) == 4 + len(RECORD) + len(RECORD["points"])
    assert front.load_record(path) == dict(RECORD, generated_by="test run")


@pytest.mark.parametrize("text,match", [(None, "no front record"), ("{", "cannot be read"), ("[]", "object"),
                                        ('{"generated_by": "x"}', "has no points")])
def test_a_missing_or_garbled_record_fails(tmp_path, text, match):
    path = tmp_path / "front.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(front.FrontError, match=match):
        front.load_record(path)


def test_a_record_naming_a_point_it_lacks_fails(tmp_path):
    path = tmp_path / "front.json"
    front.write_record(dict(RECORD, chosen="c"), "test run", path)
    with pytest.raises(front.FrontError, match="point c"):
        front.load_record(path)


def test_the_record_keeps_a_missed_run_without_the_projects_folder():
    point = candidate("undecided")
    point["corners"]["ss"] = {"missed": f"{front.spice.ROOT}/build/sizing/front/p/ss: period 2 decided +0.1 V"}
    point["misses"] = []
    kept = front.record([point], {}, point, False, {"generated_by": "test"}, {})
    assert kept["points"]["undecided"]["corners"]["ss"]["missed"] == "build/sizing/front/p/ss: period 2 decided +0.1 V"
