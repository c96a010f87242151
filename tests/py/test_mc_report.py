"""The Monte Carlo offset report's own arithmetic and its reading of the runs."""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import mc_report  # noqa: E402


def write_runs(folder, values, corner="tt"):
    for number, value in enumerate(values, 1):
        run = folder / "spec" / "offset" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        text = "" if value is None else f"end_low_v = -1.2\nvos_mv = {value}\nagree_mv = 0\n"
        (run / "run.log").write_text(text)
    return folder


def test_statistics_by_hand():
    # mean 2, deviations -1, 0, +1: sigma 1, abs(mean) + 3 sigma 5
    s = mc_report.statistics([1.0, 2.0, 3.0])
    assert (s["samples"], s["mean"], s["sigma"], s["three_sigma"]) == (3, 2.0, 1.0, 5.0)


@pytest.mark.parametrize("values", [[-1.0, -2.0, -3.0], [-3.0, -2.0, -1.0]])
def test_a_negative_mean_counts_by_its_size_in_either_order(values):
    assert mc_report.statistics(values)["three_sigma"] == pytest.approx(5.0)


@pytest.mark.parametrize("values", [[1.0], [1.0, math.nan], [1.0, math.inf]])
def test_too_few_or_bad_samples_fail(values):
    with pytest.raises(mc_report.ReportError):
        mc_report.statistics(values)


def test_runs_are_read_in_sample_order(tmp_path):
    values = [0.5 * k for k in range(1, 13)]
    assert mc_report.offsets(write_runs(tmp_path, values), 12) == values


def test_a_run_without_its_figure_fails(tmp_path):
    with pytest.raises(mc_report.ReportError, match="vos_mv"):
        mc_report.offsets(write_runs(tmp_path, [1.0, None, 2.0]), 3)


def test_a_garbled_figure_fails(tmp_path):
    folder = write_runs(tmp_path, [1.0, 2.0])
    (folder / "spec" / "offset" / "tt_sample_2" / "run.log").write_text("vos_mv = 2.0x\n")
    with pytest.raises(mc_report.ReportError):
        mc_report.offsets(folder, 2)


def test_a_missing_sample_or_folder_fails(tmp_path):
    with pytest.raises(mc_report.ReportError, match="no sample runs"):
        mc_report.offsets(tmp_path, 3)
    folder = write_runs(tmp_path, [1.0, 2.0, 3.0])
    (folder / "spec" / "offset" / "tt_sample_2" / "run.log").unlink()
    (folder / "spec" / "offset" / "tt_sample_2").rmdir()
    with pytest.raises(mc_report.ReportError, match=r"samples \[2\]"):
        mc_report.offsets(folder, 3)


def test_report_names_its_run_and_the_ci_samples():
    values = [float(k % 7) - 3 for k in range(60)]
    text = mc_report.report(values, "M0: a test run")
    assert "Run M0: a test run." in text
    assert "| samples 1 to 40, as CI draws them | 40 |" in text
    assert "| samples 41 to 60 | 20 |" in text


def test_the_ci_row_is_the_first_40_samples():
    # first 40 alternate 1 and 3, the last 20 alternate 10 and 14
    values = [1.0, 3.0] * 20 + [10.0, 14.0] * 10
    text = mc_report.report(values, "M0: a test run")
    assert "| samples 1 to 40, as CI draws them | 40 | 2.000 | 1.013 |" in text
    assert "| samples 41 to 60 | 20 | 12.000 | 2.052 |" in text


@pytest.mark.parametrize("spread,verdict", [(2.99, "meets"), (3.0, "meets"), (3.01, "misses")])
def test_verdict_follows_the_sigma_against_the_limit(spread, verdict):
    # -a, 0, +a has a sigma of exactly a
    text = mc_report.report([-spread, 0.0, spread], "M0: a test run", limit_mv=3.0)
    assert f"The sigma of all 3 samples {verdict} the specification's 3 mV." in text


def test_a_short_or_long_run_fails(tmp_path):
    folder = write_runs(tmp_path, [0.5 * k for k in range(1, 11)])
    with pytest.raises(mc_report.ReportError, match=r"2 of the 12 samples asked for have no run .*\[11, 12\]"):
        mc_report.offsets(folder, 12)
    with pytest.raises(mc_report.ReportError, match=r"samples \[9, 10\] .* past the 8 asked for"):
        mc_report.offsets(folder, 8)


def test_the_report_of_a_short_run_fails_and_writes_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(mc_report, "REPORT", tmp_path / "mc.md")
    monkeypatch.setattr(mc_report, "FIGURE", tmp_path / "mc_offset.png")
    folder = write_runs(tmp_path / "runs", [0.5 * k for k in range(1, 11)])
    assert mc_report.main([str(folder), "--samples", "12", "--run", "M0: a test run"]) == 1
    assert "2 of the 12 samples asked for" in capsys.readouterr().err
    assert not (tmp_path / "mc.md").exists() and not (tmp_path / "mc_offset.png").exists()
    with pytest.raises(SystemExit):
        mc_report.main([str(folder), "--run", "M0: a test run"])


def test_make_mc_passes_its_sample_count():
    recipe = (ROOT / "Makefile").read_text().split("\nmc:", 1)[1].split("\n\n", 1)[0]
    [line] = [line for line in recipe.splitlines() if "sizing.mc_report" in line]
    assert "--samples $(N)" in line
    assert "--samples $(N)" in next(line for line in recipe.splitlines() if line.strip().startswith("signoff sim"))
