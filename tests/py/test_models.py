"""sizing.models against hand calculations."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import models  # noqa: E402


# offset

def test_sample_error_of_40():
    assert models.sample_error(40) == pytest.approx(0.11323, rel=1e-4)


def test_one_sample_has_no_error():
    with pytest.raises(models.ModelError):
        models.sample_error(1)


def test_pair_limit_takes_the_latch_share_off_the_variance():
    # 3 mV with 10 % left to the latch: sqrt(9 x 0.9) = 2.846 mV
    assert models.pair_sigma_limit(3.0, 0.10) == pytest.approx(2.84605, rel=1e-5)
    assert models.pair_sigma_limit(3.0, 0.0) == 3.0


@pytest.mark.parametrize("share", [-0.1, 1.0, 1.5])
def test_latch_share_out_of_range_fails(share):
    with pytest.raises(models.ModelError):
        models.pair_sigma_limit(3.0, share)


def test_latch_limit_is_the_gain_times_its_share():
    # gain 6.3: 6.3 x 3 x sqrt(0.1) = 5.977 mV
    assert models.latch_sigma_limit(3.0, 0.10, 6.3) == pytest.approx(5.9766, rel=1e-4)


@pytest.mark.parametrize("share", [-0.1, 0.0, 1.0, 1.5])
def test_latch_limit_with_its_share_out_of_range_fails(share):
    with pytest.raises(models.ModelError, match="not in 0 .. 1"):
        models.latch_sigma_limit(3.0, share, 6.3)


@pytest.mark.parametrize("share", [1e-6, 0.999999])
def test_latch_limit_takes_a_share_just_inside_its_range(share):
    assert models.latch_sigma_limit(3.0, share, 6.3) == pytest.approx(6.3 * 3.0 * math.sqrt(share))


def test_design_sigma_is_one_standard_error_under():
    assert models.design_sigma(2.846, 40) == pytest.approx(2.846 / 1.11323, rel=1e-4)


def test_gate_area_and_pelgrom_are_inverse():
    # Avt 16 mV um at 2.5 mV: (16 / 2.5)^2 = 40.96 um2
    assert models.gate_area(16.0, 2.5) == pytest.approx(40.96)
    assert models.pelgrom_sigma(16.0, 40.96) == pytest.approx(2.5)


def test_finger_width_rounds_up_onto_the_grid():
    # 39.4 um2 over 16 fingers of 0.35 um: 7.0357 um, up to 7.04
    assert models.finger_width(39.4, 0.35, 16) == pytest.approx(7.04)
    assert models.finger_width(5.6, 0.35, 16) == pytest.approx(1.0)


@pytest.mark.parametrize("bad", [0, -1.0, float("nan"), float("inf"), "2"])
def test_bad_numbers_fail(bad):
    with pytest.raises(models.ModelError):
        models.gate_area(bad, 2.5)


# floor and headroom

def test_supply_floor_by_hand():
    # 0.2745 + 1.5 x 0.4585 = 0.96225 V, 0.11775 V under 1.08 V
    entry = models.supply_floor(0.2745, 0.4585, 1.08)
    assert entry["vdd_min"] == pytest.approx(0.96225)
    assert entry["margin_v"] == pytest.approx(0.11775)
    assert entry["margin_pct"] == pytest.approx(10.9028, rel=1e-4)


def test_floor_over_vdd_has_a_negative_margin():
    assert models.supply_floor(0.5155, 0.5511, 1.08)["margin_v"] < 0


def test_headroom_by_hand():
    assert models.headroom(1.08, 0.6, 0.2745, 0.17) == pytest.approx(0.0355)


def test_negative_tail_drop_fails():
    with pytest.raises(models.ModelError):
        models.headroom(1.08, 0.6, 0.2745, -0.01)


# energy

def test_eq5_eq6_eq7_by_hand():
    # C = 200 fF, VDD 1.2 V, |Vthp| 0.3 V
    c = 200e-15
    assert models.eq5(c, 1.2, 0.3) == pytest.approx(2 * 200e-15 * 1.2 * 0.9)
    assert models.eq6(c, 1.2) == pytest.approx(576e-15)
    assert models.eq7(0.3, 1.2) == pytest.approx(25.0)
    assert 100 * (1 - models.eq5(c, 1.2, 0.3) / models.eq6(c, 1.2)) == pytest.approx(models.eq7(0.3, 1.2))


def test_model_ratio_is_one_when_the_circuit_follows_eq_5_and_6():
    c = 150e-15
    e6, e5 = models.eq6(c, 1.32), models.eq5(c, 1.32, 0.29)
    assert models.model_ratio(e6, e5, c, 1.32, 0.29) == pytest.approx(1.0)
    assert models.model_ratio(e6 + 10e-15, e5, c, 1.32, 0.29) > 1.0


def test_predicted_saving_counts_the_energy_outside_the_pre_amp():
    # 100 fJ saved of 300 + 100 fJ: 25 %
    assert models.predicted_saving(200.0, 300.0, 100.0) == pytest.approx(25.0)


def test_predicted_saving_with_nothing_outside_is_the_pre_amps():
    assert models.predicted_saving(200.0, 300.0, 0.0) == pytest.approx(100 / 3)


@pytest.mark.parametrize("other", [-0.001, -100.0, float("nan"), float("inf"), None])
def test_predicted_saving_with_a_negative_or_garbled_outside_fails(other):
    with pytest.raises(models.ModelError, match="outside the pre-amp"):
        models.predicted_saving(200.0, 300.0, other)


# delay

DELAY = dict(c_o1=50e-15, c_latch=5e-15, i_tail=200e-6, gm_in=1.2e-3, vthn=0.47, i_latch=50e-6,
             gm_lin=0.5e-3, gm_latch=50e-6, vthp_latch=0.27, vdd=1.2, vid=1e-3, c_clock=23e-15,
             i_clock=130e-6, c_out=12e-15, i_out=60e-6)


def test_delay_by_hand():
    d = models.delay(**DELAY)
    rate = 100e-6 / 50e-15
    assert d["t_clock"] == pytest.approx(23e-15 * 0.6 / 130e-6)
    assert d["t_charge"] == pytest.approx(0.47 / rate)
    k = 0.5e-3 ** 2 / (4 * 50e-6)
    t_fall = (3 * 5e-15 * 0.27 / (k * rate ** 2)) ** (1 / 3)
    assert d["t_fall"] == pytest.approx(t_fall)
    dv_o1 = 1.2e-3 * 1e-3 * (0.47 / rate + t_fall) / 50e-15
    dv0 = 0.27 * 0.5e-3 * dv_o1 / 50e-6
    assert d["t_latch"] == pytest.approx(5e-15 / 50e-6 * math.log(0.6 / dv0))
    assert d["t_out"] == pytest.approx(12e-15 * 0.6 / 60e-6)
    assert d["total"] == pytest.approx(sum(d[k] for k in ("t_clock", "t_charge", "t_fall", "t_latch", "t_out")))


def test_delay_grows_as_the_input_shrinks():
    assert models.delay(**dict(DELAY, vid=1e-4))["total"] > models.delay(**DELAY)["total"]


def test_delay_with_a_missing_current_fails():
    with pytest.raises(models.ModelError):
        models.delay(**dict(DELAY, i_tail=0.0))


# picks

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    values = dict(list({"ss": {"d": 2.5}, "ff": {"d": 0.8}, "tt": {"d": 1.3}}.items())[::order])
    assert models.worst(values, "d") == ("ss", 2.5)
    assert models.worst(values, "d", highest=False) == ("ff", 0.8)


def test_pick_tail_takes_the_least_x_that_meets_the_aim():
    candidates = {3.0: {"delay": 0.10, "energy": 0.30}, 4.0: {"delay": 0.16, "energy": 0.20},
                  5.0: {"delay": 0.20, "energy": 0.16}}
    assert models.pick_tail(candidates) == (4.0, ["delay", "energy"], True)


@pytest.mark.parametrize("least,met", [(0.1499, False), (0.15, True), (0.1501, True)])
def test_pick_tail_aims_at_fifteen_percent(least, met):
    assert models.pick_tail({4.0: {"delay": least, "energy": 0.4}}) == (4.0, ["delay", "energy"], met)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_tail_passes_over_an_x_just_under_the_aim(order):
    items = [(3.0, {"delay": 0.4, "energy": 0.1499}), (4.0, {"delay": 0.15, "energy": 0.3}),
             (5.0, {"delay": 0.3, "energy": 0.2})][::order]
    assert models.pick_tail(dict(items)) == (4.0, ["delay", "energy"], True)


def test_pick_tail_balances_when_no_x_meets_the_aim():
    candidates = {3.0: {"delay": -0.10, "energy": 0.10}, 4.0: {"delay": 0.02, "energy": 0.05},
                  5.0: {"delay": 0.08, "energy": -0.03}}
    assert models.pick_tail(candidates) == (4.0, ["delay", "energy"], False)


@pytest.mark.parametrize("order", [1, -1])
def test_pick_tail_leaves_out_a_row_no_x_meets(order):
    items = [(4.0, {"delay": 0.00, "energy": -0.3}), (7.0, {"delay": 0.18, "energy": -0.5}),
             (6.0, {"delay": 0.14, "energy": -0.4})][::order]
    assert models.pick_tail(dict(items)) == (7.0, ["delay"], True)


def test_pick_tail_with_nothing_fails():
    with pytest.raises(models.ModelError):
        models.pick_tail({})
    with pytest.raises(models.ModelError):
        models.pick_tail({4.0: {"delay": -0.1, "energy": -0.1}})


# latch primitive's limits

def test_latch_tau_limit_by_hand():
    # 0.25 ns now, 0.5 ns of margin, ln(0.54 / 0.0184) = 3.379
    limit = models.latch_tau_limit(3.0, 2.5, 0.25, 1.08, 0.0184)
    assert limit == pytest.approx(0.25 + 0.5 / math.log(0.54 / 0.0184), rel=1e-9)
    assert limit == pytest.approx(0.3980, abs=1e-4)


def test_latch_tau_limit_with_no_margin_is_the_tau():
    assert models.latch_tau_limit(3.0, 3.0, 0.25, 1.08, 0.02) == pytest.approx(0.25)


@pytest.mark.parametrize("delay,dv0", [(3.001, 0.02), (2.5, 0.54), (2.5, -0.02)])
def test_latch_tau_limit_past_its_inputs_fails(delay, dv0):
    with pytest.raises(models.ModelError):
        models.latch_tau_limit(3.0, delay, 0.25, 1.08, dv0)
