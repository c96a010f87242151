"""The study's short form: its figures, their tolerances and its verdict."""

import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import check  # noqa: E402
from sizing import sizes as sizing_sizes  # noqa: E402

RECORD = {
    "vth_nfet_01v8_l0.15_tt_v": {"value": 0.62, "tolerance": 0.002},
    "tran_tt_delay_ns": {"value": 1.5, "tolerance": 0.015},
}


def measured(**changes):
    found = {name: entry["value"] for name, entry in RECORD.items()}
    found.update(changes)
    return found


# compare

def test_the_recorded_figures_pass():
    assert sizing_sizes.compare(RECORD, measured()) == []


@pytest.mark.parametrize("name", list(RECORD))
@pytest.mark.parametrize("side", [1, -1])
def test_a_figure_just_past_its_tolerance_fails(name, side):
    entry = RECORD[name]
    value = entry["value"] + side * 1.01 * entry["tolerance"]
    problems = sizing_sizes.compare(RECORD, measured(**{name: value}))
    print(problems)
    assert len(problems) == 1 and problems[0].startswith(name)


@pytest.mark.parametrize("name", list(RECORD))
@pytest.mark.parametrize("side", [1, -1])
def test_a_figure_just_inside_its_tolerance_passes(name, side):
    entry = RECORD[name]
    value = entry["value"] + side * 0.99 * entry["tolerance"]
    assert sizing_sizes.compare(RECORD, measured(**{name: value})) == []


def test_a_figure_missing_from_the_run_fails():
    found = measured()
    del found["tran_tt_delay_ns"]
    problems = sizing_sizes.compare(RECORD, found)
    assert len(problems) == 1 and "tran_tt_delay_ns" in problems[0] and "not in the run's output" in problems[0]


def test_a_figure_the_file_does_not_record_fails():
    problems = sizing_sizes.compare(RECORD, measured(tran_tt_energy_fj=250.0))
    assert len(problems) == 1 and "tran_tt_energy_fj" in problems[0] and "not recorded" in problems[0]


@pytest.mark.parametrize("entry,match", [({"value": "fast", "tolerance": 0.01}, "not a number"),
                                         ({"value": 1.5}, "tolerance"),
                                         ({"value": 1.5, "tolerance": -0.01}, "negative tolerance")])
def test_a_garbled_record_fails(entry, match):
    record = dict(RECORD, tran_tt_delay_ns=entry)
    with pytest.raises(sizing_sizes.SizesError, match=match):
        sizing_sizes.compare(record, measured())


# the figures and their tolerances

def test_tolerances_by_kind():
    found = sizing_sizes.recorded({"vth_pfet_01v8_lvt_l0.35_tt_v": 0.27, "avt_pfet_01v8_lvt_l0.35_mv_um": 16.0,
                                   "tran_tt_delay_ns": 1.4, "tran_tt_energy_conv_fj": 390.0})
    assert found["vth_pfet_01v8_lvt_l0.35_tt_v"]["tolerance"] == pytest.approx(0.002)
    assert found["avt_pfet_01v8_lvt_l0.35_mv_um"]["tolerance"] == pytest.approx(0.32)
    assert found["tran_tt_delay_ns"]["tolerance"] == pytest.approx(0.014)
    assert found["tran_tt_energy_conv_fj"]["tolerance"] == pytest.approx(3.9)


def test_a_figure_of_no_kind_fails():
    with pytest.raises(sizing_sizes.SizesError, match="no kind"):
        sizing_sizes.recorded({"gain_tt": 6.0})


def short_form_inputs():
    data = sizing_sizes.load()
    result = sizing_sizes.result(data)
    vths = {d: {c: {float(l): v for l, v in by.items()} for c, by in cs.items()}
            for d, cs in result["devices"]["vth"].items()}
    avts = {d: {float(l): v for l, v in by.items()} for d, by in result["devices"]["avt"].items()}
    return data, vths, avts, dict(result["corners"]["tt"]["tran"])


def test_the_committed_figures_are_the_studys_own():
    data, vths, avts, tran = short_form_inputs()
    found = sizing_sizes.short_form(data["sizes"], data["pair_p"]["dev"], vths, avts, tran)
    print(f"{len(found)} figures")
    assert sizing_sizes.compare(data["check"], found) == []
    assert len(found) == 10


def test_a_short_form_without_a_tran_figure_fails():
    data, vths, avts, tran = short_form_inputs()
    del tran["energy_conv_fj"]
    with pytest.raises(sizing_sizes.SizesError, match="energy_conv_fj"):
        sizing_sizes.short_form(data["sizes"], data["pair_p"]["dev"], vths, avts, tran)


def test_a_short_form_without_a_used_length_fails():
    data, vths, avts, tran = short_form_inputs()
    del vths["nfet_01v8_lvt"]["tt"][data["sizes"]["lin_l"]]
    with pytest.raises(sizing_sizes.SizesError, match="no figure"):
        sizing_sizes.short_form(data["sizes"], data["pair_p"]["dev"], vths, avts, tran)


# the command, with the runs stood in for

def test_the_command_passes_on_the_recorded_figures(monkeypatch, capsys):
    monkeypatch.setattr(check, "run", lambda data, jobs: {n: e["value"] for n, e in data["check"].items()})
    assert check.main([]) == 0
    assert "all 10 figures reproduced" in capsys.readouterr().err


def test_the_command_fails_on_a_miss(monkeypatch, capsys):
    def off(data, jobs):
        found = {n: e["value"] for n, e in data["check"].items()}
        found["tran_tt_energy_fj"] *= 1.05
        return found
    monkeypatch.setattr(check, "run", off)
    assert check.main([]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "miss: tran_tt_energy_fj" in err and "1 of 10 figures not reproduced" in err


@pytest.mark.parametrize("text,match", [(None, "no "), ("{\"sizes\": ", "parse"), ("drop", "check")])
def test_the_command_stops_on_a_bad_file(tmp_path, monkeypatch, capsys, text, match):
    def never(data, jobs):
        raise AssertionError("the short form ran on a bad file")
    monkeypatch.setattr(check, "run", never)
    path = tmp_path / "sizes.json"
    if text == "drop":
        data = json.loads(sizing_sizes.DEFAULT.read_text())
        del data["check"]
        text = json.dumps(data)
    if text is not None:
        path.write_text(text)
    assert check.main(["--sizes", str(path)]) == 1
    err = capsys.readouterr().err
    print(err)
    assert str(path) in err and match in err
