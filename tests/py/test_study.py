"""The sizing study's output and its use."""

import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import front, models, report, spice, study  # noqa: E402
from sizing import sizes as sizing_sizes  # noqa: E402

SPEC_ROWS = """
[[spec]]
name = "offset_sigma"
max = 3
samples = 40
[[spec]]
name = "delay"
max = 3
[[spec]]
name = "energy"
max = 200
[[spec]]
name = "saving"
min = 15
[[spec]]
name = "energy_model"
min = 0.7
max = 1.4
"""


@pytest.fixture(scope="module")
def result():
    return sizing_sizes.result(sizing_sizes.load())


# the specification

def test_reads_the_limits_it_sizes_for(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(SPEC_ROWS)
    spec = study.specification(path)
    assert spec["offset_sigma_mv"] == 3 and spec["delay_ns"] == 3 and spec["energy_fj"] == 200
    assert spec["model_ratio"] == (0.7, 1.4)


def test_the_locked_specification_reads():
    assert study.specification()["energy_fj"] == 200


def test_a_missing_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(SPEC_ROWS.replace('name = "delay"', 'name = "late"'))
    with pytest.raises(spice.SpiceError, match="delay"):
        study.specification(path)


# the floor pick

def floors(margins):
    return {(corner, study.LIMITER_L, l): {"margin_pct": m} for (corner, l), m in margins.items()}


def test_latch_length_is_the_shortest_with_the_margin_everywhere():
    corners = ["tt", "ss", "ff"]
    margins = {(c, l): 20.0 for c in corners for l in study.LATCH_LENGTHS}
    margins["ss", 0.35] = 8.0
    assert study.pick_latch_length(floors(margins), corners) == 0.5
    margins["ss", 0.35] = 10.0
    assert study.pick_latch_length(floors(margins), corners) == 0.35


def test_no_latch_length_with_the_margin_fails():
    corners = ["tt", "ss"]
    margins = {(c, l): (5.0 if c == "ss" else 20.0) for c in corners for l in study.LATCH_LENGTHS}
    with pytest.raises(spice.SpiceError, match="no latch input L"):
        study.pick_latch_length(floors(margins), corners)


# the report's markers

def with_points(result):
    """The study's result as the run holds it, the front's points read back from their record."""
    return dict(result, front=dict(result["front"], points=front.load_record()["points"]))


def test_tables_go_between_the_markers(tmp_path, result):
    path = tmp_path / "study.md"
    path.write_text(f"# Study\n\nabove\n\n{report.BEGIN}\nstale table text\n{report.END}\n\nbelow\n")
    report.write(with_points(result), path)
    text = path.read_text()
    assert "stale table text" not in text and "above" in text and "below" in text and "### Tail width" in text


@pytest.mark.parametrize("text", ["no markers\n", f"{report.END}\n{report.BEGIN}\n",
                                  f"{report.BEGIN}\n{report.BEGIN}\n{report.END}\n"])
def test_bad_markers_fail(tmp_path, result, text):
    path = tmp_path / "study.md"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match="markers"):
        report.write(result, path)


# the study's output, as make sizing wrote it

def test_sigma_limits_of_megro_are_the_derived_ones(result):
    text = (ROOT / "signoff" / "megro.toml").read_text()
    for row, derived in (("pair_p_sigma", result["offset"]["pair_sigma_limit_mv"]),
                         ("pair_n_sigma", result["offset"]["latch_sigma_limit_mv"])):
        block = text[text.index(f'name = "{row}"'):]
        limit = float(re.search(r"^max = ([0-9.]+)", block, re.MULTILINE).group(1))
        # A limit is never eased: it may sit under a later study's derived value, by 1 % at most.
        assert 0.99 * derived <= limit <= derived, f"{row}: limit {limit} against the derived {derived:.4f}"
        assert "stretch" not in block.split("[[spec]]")[0]


def test_input_pair_holds_the_derived_area(result):
    pair = result["pair_p"]
    fingers = len(pair["pattern"].replace("/", ""))
    assert pair["w"] * pair["l"] * fingers >= result["offset"]["pair_area_um2"]


def test_floor_figures_are_the_formula(result):
    vth = result["devices"]["vth"]
    entry = result["floor"]["ss 0.35 0.5"]
    expected = vth["pfet_01v8_lvt"]["ss"]["0.35"]["cc"] + 1.5 * vth["nfet_01v8_lvt"]["ss"]["0.5"]["cc"]
    assert entry["vdd_min"] == pytest.approx(expected)


# The models are run again on the record's own inputs and held to the ratio the run recorded,
# so a model scaled either way by the code or by the record leaves the band. The recorded
# ratios are held to 0.7 to 1.4 times the least and greatest over the corners of run S3, so
# a model scaled by a later study run leaves its band too.
RERUN_BAND = (0.7, 1.4)
S3_RATIOS = {"gain by the model over measured": (1.317, 1.489), "delay model over bench": (0.612, 0.724),
             "predicted saving over simulated": (1.287, 1.676)}


@pytest.fixture(scope="module")
def rerun(result):
    vths = {device: {corner: {float(l): entry for l, entry in by_length.items()}
                     for corner, by_length in by_corner.items()}
            for device, by_corner in result["devices"]["vth"].items()}
    corners = {corner: result["corners"][corner] for corner in spice.CORNERS}
    delays = {corner: study.delay_model(result["sizes"], corner, vths, entry["cv"], entry["bias"])
              for corner, entry in corners.items()}
    energies = study.energy_rows(result["sizes"], {corner: {"cv": entry["cv"], "tran": entry["tran"]}
                                                   for corner, entry in corners.items()}, vths)
    return delays, energies


def hold(corner, name, ratio, recorded):
    print(f"{corner}: {name} {ratio:.3f} from the models now, {recorded:.3f} as recorded")
    least, greatest = S3_RATIOS[name]
    low, high = RERUN_BAND
    assert low * least < recorded < high * greatest, f"{corner}: {name} {recorded:.2f} as recorded"
    assert low < ratio / recorded < high, f"{corner}: {name} {ratio:.2f} now against {recorded:.2f} as recorded"


def test_model_gain_and_measured_gain_agree_within_2(result, rerun):
    delays, _ = rerun
    for corner in spice.CORNERS:
        measured = result["offset"]["gain_final"][corner]
        hold(corner, "gain by the model over measured", delays[corner]["gain"] / measured,
             result["offset"]["gain_delay_model"][corner] / measured)


def test_delay_model_within_2_of_the_bench(result, rerun):
    delays, _ = rerun
    for corner in spice.CORNERS:
        entry = result["corners"][corner]
        bench = entry["tran"]["delay_ns"] * 1e-9
        hold(corner, "delay model over bench", delays[corner]["total"] / bench, entry["delay_model"]["total"] / bench)


def test_predicted_saving_within_2_of_the_bench(result, rerun):
    _, energies = rerun
    for corner in spice.CORNERS:
        entry = result["corners"][corner]
        bench = entry["tran"]["saving_pct"]
        hold(corner, "predicted saving over simulated", energies[corner]["predicted_saving_pct"] / bench,
             entry["energy"]["predicted_saving_pct"] / bench)


def test_tail_pick_follows_the_margins(result):
    margins = {float(x): m for x, m in result["tail"]["margins"].items()}
    picked, rows, _ = models.pick_tail(margins, result["choices"]["margin_aim"])
    assert picked == result["tail"]["picked"]
    assert rows == result["tail"]["picked_for"]
    points = front.load_record()["points"]
    assert result["tail"]["picked"] == points[result["front"]["start"]]["knobs"]["tail_x"]


def test_the_front_record_comes_from_the_same_run(result):
    record = front.load_record()
    assert record["generated_by"] == f"{result['made_by']} on commit {result['commit']}"
    assert record["chosen"] == result["front"]["chosen"]
    assert record["fronts"] == result["front"]["fronts"]


# attempts

def test_an_attempt_too_slow_to_decide_is_recorded(monkeypatch, tmp_path):
    def slow(sizes, corner, folder, vid_mv):
        raise spice.SpiceError("lim: period 1 decided +0.510 V for Vid +1 mV")
    monkeypatch.setattr(study.core, "tran", slow)
    assert "decided +0.510" in study.attempt({}, "ss", tmp_path)["missed"]


def test_an_attempt_that_fails_otherwise_stops_the_study(monkeypatch, tmp_path):
    def broken(sizes, corner, folder, vid_mv):
        raise spice.SpiceError("no figure tran_delay")
    monkeypatch.setattr(study.core, "tran", broken)
    with pytest.raises(spice.SpiceError, match="no figure"):
        study.attempt({}, "ss", tmp_path)


def test_a_missed_attempt_is_printed_as_such():
    result = {"attempts": {"slow": {"about": "a slow one", "ss": {"missed": "period 1"},
                                    "ff": {"delay_ns": 1.0, "energy_fj": 250.0, "energy_conv_fj": 400.0,
                                           "saving_pct": 37.5}}}}
    text = report.attempt_table(result)
    assert "| slow | a slow one | no decision in time | 250.0 | 37.5 |" in text


# models against the bench

def test_model_bench_table_by_hand():
    corner = {"tran": {"delay_ns": 2.0, "energy_fj": 200.0, "energy_conv_fj": 300.0, "saving_pct": 33.3},
              "energy": {"eq5_fj": 100.0, "eq6_fj": 220.0, "other_conv_fj": 80.0, "predicted_saving_pct": 40.0},
              "delay_model": {"total": 1.5e-9}}
    text = report.model_bench_table({"corners": {"tt": corner, "ss": corner, "ff": corner}})
    # delay 1.5 against 2.0 ns, energies 180 against 200 fJ and 300 against 300 fJ
    assert "| tt | 1.500 | 2.000 | -25 % | 180.0 | 200.0 | -10 % | 300.0 | 300.0 | +0 % | 40.0 | 33.3 |" in text


def test_model_bench_table_without_a_corner_fails():
    corner = {"tran": {}, "energy": {}, "delay_model": {}}
    with pytest.raises(KeyError):
        report.model_bench_table({"corners": {"tt": corner}})


# round 2: the offset carried from a tried point

LATCH_MODEL = {"avt_mv_um": 9.0, "lin_l": 0.5, "lin_w": 6.0, "gain": {"tt": 6.4, "ss": 6.2, "ff": 7.2}}
PAIR_SIGMAS = {"1 0.35": {"sigma_mv": 2.0}, "0.8 0.35": {"sigma_mv": 2.2}}


def tried_point(area=1.0, lin_w=6.0):
    return {"knobs": {"area": area, "in_l": 0.35, "lin_w": lin_w}}


TRIED_SIGMAS = {c: {"sigma_mv": s} for c, s in (("tt", 2.15), ("ss", 2.205), ("ff", 2.1))}


def test_the_tried_point_carries_to_its_own_figures():
    carried = study.carried_sigma((tried_point(), TRIED_SIGMAS), tried_point(), PAIR_SIGMAS, LATCH_MODEL)
    for corner, figures in TRIED_SIGMAS.items():
        assert carried[corner] == pytest.approx(figures["sigma_mv"])


def test_wider_latch_inputs_take_their_share_down_by_pelgrom():
    carried = study.carried_sigma((tried_point(), TRIED_SIGMAS), tried_point(lin_w=12.0), PAIR_SIGMAS, LATCH_MODEL)
    share = study.latch_variance(6.0, LATCH_MODEL, "ss")
    assert carried["ss"] ** 2 == pytest.approx(2.205 ** 2 - share / 2)


@pytest.mark.parametrize("tried,candidate,lower", [(1.0, 0.8, False), (0.8, 1.0, True)])
def test_a_pair_carries_by_the_ratio_of_the_pairs_own_sigmas(tried, candidate, lower):
    carried = study.carried_sigma((tried_point(tried), TRIED_SIGMAS), tried_point(candidate), PAIR_SIGMAS, LATCH_MODEL)
    assert (carried["ss"] < 2.205) == lower


def test_a_pair_without_its_run_fails():
    with pytest.raises(KeyError):
        study.carried_sigma((tried_point(), TRIED_SIGMAS), tried_point(area=0.64), PAIR_SIGMAS, LATCH_MODEL)


@pytest.mark.parametrize("reverse", [False, True])
def test_the_least_missing_try_is_picked_in_either_order(reverse):
    tries = [{"name": "near", "offset": {"tt": {"sigma_mv": 2.1}, "ss": {"sigma_mv": 2.205}}},
             {"name": "far", "offset": {"tt": {"sigma_mv": 2.0}, "ss": {"sigma_mv": 2.3}}}]
    if reverse:
        tries.reverse()
    assert study.least_missing(tries)["name"] == "near"


# round 2: what the energy row would cost in offset, by hand

def energy_point(area, energy, length=0.35):
    return {"knobs": {"area": area, "in_l": length}, "corners": {"ff": {"energy_fj": energy}}}


COST_SIGMAS = {f"{area:g} 0.35": {"sigma_mv": (2 / area + 0.5) ** 0.5} for area in (0.6, 0.8, 1.0)}


def test_offset_cost_by_hand():
    # 100 fJ a unit of area through 220, 240 and 260 fJ; 200 fJ at 0.4, where sigma^2 = 2 / 0.4 + 0.5
    points = [energy_point(0.6, 220.0), energy_point(0.8, 240.0), energy_point(1.0, 260.0),
              energy_point(1.0, 300.0), energy_point(0.6, 100.0, length=0.5)]
    cost = study.offset_cost(points, COST_SIGMAS, 200.0)
    assert cost["slope_fj"] == pytest.approx(10.0)
    assert cost["area_at_limit"] == pytest.approx(0.4)
    assert cost["sigma_at_limit_mv"] == pytest.approx(5.5 ** 0.5)


def test_offset_cost_of_an_energy_that_does_not_fall_with_area_is_unbounded():
    points = [energy_point(0.6, 260.0), energy_point(1.0, 240.0)]
    cost = study.offset_cost(points, COST_SIGMAS, 200.0)
    assert cost["area_at_limit"] == float("inf")


def test_offset_cost_from_one_area_fails():
    with pytest.raises(study.front.FrontError, match="fewer than two"):
        study.offset_cost([energy_point(1.0, 260.0)], COST_SIGMAS, 200.0)


def test_the_first_layouts_shared_clock_sizes_go_to_both_inverters():
    sizes = study.with_clock_pair({"clk_n_w": 1.0, "clk_p_w": 2.0, "tail_x": 7.0})
    assert sizes == {"clk1_n_w": 1.0, "clk1_p_w": 2.0, "clk2_n_w": 1.0, "clk2_p_w": 2.0, "tail_x": 7.0}
    assert study.with_clock_pair(sizes) == sizes


def test_latch_budget_by_hand():
    # 5 fF over 50 uS is 100 ps; VDD/2 over dV0 at ss is 0.54 / 0.054, ln 10
    figures = {c: {"bias": {"c_latch_ff": 5.0, "gm_latch_s": 50e-6}} for c in ("tt", "ss", "ff")}
    delays = {c: {"dv0": study.spice.corner(c)[1] / 20} for c in ("tt", "ss", "ff")}
    budget = study.latch_budget({"delay_ns": 3}, {"figures": figures, "delays": delays})
    assert budget["ss"]["tau_ps"] == pytest.approx(100.0)
    assert budget["ss"]["log"] == pytest.approx(math.log(10))
    assert budget["typed_ps"] == study.library_limit("lat_tau")


def test_a_library_row_that_is_not_there_fails():
    with pytest.raises(study.spice.SpiceError, match="no_such_row_tau"):
        study.library_limit("no_such_row_tau")
