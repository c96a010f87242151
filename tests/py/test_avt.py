"""sizing.avt: parsing, statistics and failures, without ngspice."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sizing import avt, spice  # noqa: E402


# read_figure

def test_reads_a_figure_among_other_lines():
    text = "vga = 5.1e-01\nvos_mv              =  -1.01084e+01\nvos_mv_x = 3\n"
    assert avt.read_figure(text, "vos_mv") == pytest.approx(-10.1084)


def test_missing_figure_fails():
    with pytest.raises(avt.AvtError, match="no 'vos_mv"):
        avt.read_figure("vga = 0.5\nvgb = 0.5\n", "vos_mv")


@pytest.mark.parametrize("line", ["vos_mv = failed", "vos_mv = 1.2.3", "vos_mv =", "vos_mv = nan",
                                  "vos_mv = 1e+999"])
def test_garbled_figure_fails(line):
    with pytest.raises(avt.AvtError):
        avt.read_figure(f"vga = 0.5\n{line}\n", "vos_mv")


def test_figure_printed_twice_fails():
    with pytest.raises(avt.AvtError, match="2 times"):
        avt.read_figure("vos_mv = 1\nvos_mv = 2\n", "vos_mv")


# sigma

def test_sigma_is_the_sample_deviation():
    assert avt.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5.0 / 3.0))
    assert avt.sigma([-1.0, 1.0]) == pytest.approx(math.sqrt(2.0))


@pytest.mark.parametrize("values", [[], [2.5]])
def test_sigma_of_one_sample_fails(values):
    with pytest.raises(avt.AvtError, match="at least 2"):
        avt.sigma(values)


def test_sigma_with_a_nan_fails():
    with pytest.raises(avt.AvtError):
        avt.sigma([1.0, float("nan"), 2.0])


# the deck

def test_nfet_deck_sinks_current_at_ground():
    deck = avt.pair_deck("nfet_01v8_lvt", 4, 0.5, "tt", 7, "PDK", fingers=2)
    assert ".lib PDK/sky130A/libs.tech/combined/sky130.lib.spice tt_mm" in deck
    assert ".option seed=7" in deck
    assert deck.count("sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5\n") == 4
    assert "Xa1 da g 0 0 " in deck and "Ira 0 da {iref}" in deck
    assert ".param iref=5e-06" in deck  # 10 uA per 16 um, 8 um per device


def test_pfet_deck_sources_current_from_vdd():
    deck = avt.pair_deck("pfet_01v8_lvt", 2, 0.5, "ss", 3, "PDK", m=4)
    assert "ss_mm" in deck and ".param vdd=1.08" in deck and ".temp 85" in deck
    assert "Xb1 db g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.5 m=4" in deck
    assert "Ira da 0 {iref}" in deck and "Egate g vdd 0 sweep 1" in deck


@pytest.mark.parametrize("dev,corner,seed", [("nokit_fet", "tt", 1), ("nfet_01v8_lvt", "typ", 1),
                                              ("nfet_01v8_lvt", "tt", 0)])
def test_bad_deck_inputs_fail(dev, corner, seed):
    with pytest.raises(avt.AvtError):
        avt.pair_deck(dev, 4, 0.5, corner, seed, "PDK")


@pytest.mark.parametrize("w,l,fingers,m", [(0, 0.5, 1, 1), (-4, 0.5, 1, 1), (float("nan"), 0.5, 1, 1),
                                           (4, 0, 1, 1), (4, -0.5, 1, 1), (4, float("nan"), 1, 1),
                                           (4, 0.5, 0, 1), (4, 0.5, 1, 0)])
def test_a_non_positive_size_fails(w, l, fingers, m):
    with pytest.raises(avt.AvtError, match="bad size"):
        avt.pair_deck("nfet_01v8_lvt", w, l, "tt", 1, "PDK", fingers, m)


def test_a_size_just_over_zero_makes_a_deck():
    assert "sky130_fd_pr__nfet_01v8_lvt W=0.001 L=0.001\n" in avt.pair_deck("nfet_01v8_lvt", 0.001, 0.001,
                                                                             "tt", 1, "PDK")


# run_sample with a stand-in for ngspice

def fake_ngspice(monkeypatch, stdout, returncode=0, stderr=""):
    def run(*args, **kwargs):
        return subprocess.CompletedProcess(args[0], returncode, stdout, stderr)
    monkeypatch.setattr(spice.subprocess, "run", run)


def test_run_sample_reads_its_figure(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "vga = 0.5\nvos_mv = 1.5\n")
    assert avt.run_sample(tmp_path / "s1", "* deck\n") == 1.5
    assert (tmp_path / "s1" / "run.log").read_text().startswith("vga")
    assert "num_threads=1" in (tmp_path / "s1" / ".spiceinit").read_text()


def test_run_sample_with_a_failed_measure_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "vga = 0.5\nvos_mv = failed\n",
                 stderr="Error: measure  vgb  find(AT) : out of interval\n")
    with pytest.raises(avt.AvtError, match="Error: measure"):
        avt.run_sample(tmp_path / "s1", "* deck\n")


def test_run_sample_with_no_figure_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "vga = 0.5\n")
    with pytest.raises(avt.AvtError, match="no 'vos_mv"):
        avt.run_sample(tmp_path / "s1", "* deck\n")


def test_run_sample_with_an_exit_code_fails(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "vos_mv = 1.0\n", returncode=1)
    with pytest.raises(avt.AvtError, match="exited 1"):
        avt.run_sample(tmp_path / "s1", "* deck\n")


def test_run_sample_leaves_no_old_log(monkeypatch, tmp_path):
    old = tmp_path / "s1"
    old.mkdir()
    (old / "stale.log").write_text("vos_mv = 1.0\n")
    fake_ngspice(monkeypatch, "vos_mv = 2.0\n")
    assert avt.run_sample(old, "* deck\n") == 2.0
    assert not (old / "stale.log").exists()


# avt over samples, run_sample replaced

def fake_samples(monkeypatch, values):
    def run_sample(folder, deck):
        seed = int(Path(folder).name.split("_")[1])
        value = values[seed - 1]
        if value is None:
            raise avt.AvtError(f"{folder}: no 'vos_mv = ...' line in the output")
        return value
    monkeypatch.setenv("PDK_ROOT", "PDK")
    monkeypatch.setattr(avt, "run_sample", run_sample)


def test_avt_is_sigma_times_root_area(monkeypatch, tmp_path):
    fake_samples(monkeypatch, [-1.0, 1.0])
    result = avt.avt("pfet_01v8_lvt", 2, 0.5, samples=2, runs=tmp_path)
    assert result["sigma_mv"] == pytest.approx(math.sqrt(2.0))
    assert result["avt_mv_um"] == pytest.approx(math.sqrt(2.0) * 1.0)
    assert result["vos_mv"] == [-1.0, 1.0]


@pytest.mark.parametrize("m", [1, 2, 4])
def test_avt_counts_fingers_but_not_m_in_the_area(monkeypatch, tmp_path, m):
    # The kit draws one mismatch value an instance whatever its m, so the area is 2 x 4 x 0.5 um2.
    fake_samples(monkeypatch, [-1.0, 1.0])
    result = avt.avt("nfet_01v8_lvt", 4, 0.5, samples=2, fingers=2, m=m, runs=tmp_path)
    assert result["avt_mv_um"] == pytest.approx(math.sqrt(2.0) * math.sqrt(4.0))


def test_avt_of_one_sample_fails(monkeypatch, tmp_path):
    fake_samples(monkeypatch, [1.0])
    with pytest.raises(avt.AvtError, match="at least 2"):
        avt.avt("nfet_01v8_lvt", 4, 0.5, samples=1, runs=tmp_path)


def test_avt_with_one_missing_figure_fails(monkeypatch, tmp_path):
    fake_samples(monkeypatch, [1.0, None, -1.0])
    with pytest.raises(avt.AvtError, match="seed_2"):
        avt.avt("nfet_01v8_lvt", 4, 0.5, samples=3, runs=tmp_path)


@pytest.mark.parametrize("jobs", [-1, 0, 3])
def test_avt_refuses_jobs_outside_one_to_two(monkeypatch, tmp_path, jobs):
    fake_samples(monkeypatch, [1.0, 2.0])
    with pytest.raises(avt.AvtError, match="jobs"):
        avt.avt("nfet_01v8_lvt", 4, 0.5, samples=2, jobs=jobs, runs=tmp_path)


@pytest.mark.parametrize("jobs", [1, 2])
def test_avt_runs_on_one_or_two_jobs(monkeypatch, tmp_path, jobs):
    fake_samples(monkeypatch, [1.0, 2.0])
    assert avt.avt("nfet_01v8_lvt", 4, 0.5, samples=2, jobs=jobs, runs=tmp_path)["vos_mv"] == [1.0, 2.0]


def test_avt_without_pdk_root_fails(monkeypatch, tmp_path):
    fake_samples(monkeypatch, [1.0, 2.0])
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(avt.AvtError, match="PDK_ROOT"):
        avt.avt("nfet_01v8_lvt", 4, 0.5, samples=2, runs=tmp_path)


def test_command_exits_non_zero_on_a_failed_run(monkeypatch, capsys):
    fake_samples(monkeypatch, [1.0, None])
    assert avt.main(["--dev", "nfet_01v8_lvt", "--w", "4", "--l", "0.5", "--samples", "2"]) == 1
    assert "seed_2" in capsys.readouterr().err


def test_command_prints_sigma_and_avt(monkeypatch, capsys):
    fake_samples(monkeypatch, [-1.0, 1.0])
    assert avt.main(["--dev", "pfet_01v8_lvt", "--w", "2", "--l", "0.5", "--samples", "2"]) == 0
    out = capsys.readouterr().out
    assert "sigma_mv = 1.41421" in out and "avt_mv_um = 1.41421" in out
