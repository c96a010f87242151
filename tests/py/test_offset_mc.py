"""The offset runs at any sizes: reading, summary and the scratch copy"""

import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import offset_mc  # noqa: E402
from sizing import sizes as sizing_sizes  # noqa: E402


def write_runs(folder, pairs, corner="tt"):
    """One sample folder per (vos_mv, agree_mv); None leaves that figure out."""
    for number, (vos, agree) in enumerate(pairs, 1):
        run = folder / "spec" / "offset" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        lines = ["end_low_v = -1.2"]
        if vos is not None:
            lines += [f"vos_mv = {vos}", f"vos_ramp_mv = {vos}"]
        if agree is not None:
            lines.append(f"agree_mv = {agree}")
        (run / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def committed():
    return json.loads(sizing_sizes.DEFAULT.read_text())


# reading the runs

def test_runs_are_read_in_sample_order(tmp_path):
    pairs = [(0.5 * k - 3, [0.0, 0.1, 0.25][k % 3]) for k in range(1, 13)]
    assert offset_mc.readings(write_runs(tmp_path, pairs), "tt", 12) == pairs


def test_only_the_corner_asked_for_is_read(tmp_path):
    write_runs(tmp_path, [(1.0, 0.0), (2.0, 0.0)], corner="ss")
    write_runs(tmp_path, [(3.0, 0.1), (4.0, 0.2)], corner="tt")
    assert offset_mc.readings(tmp_path, "ss", 2) == [(1.0, 0.0), (2.0, 0.0)]


@pytest.mark.parametrize("pairs,figure", [([(1.0, 0.0), (None, 0.0), (2.0, 0.0)], "vos_mv"),
                                          ([(1.0, 0.0), (1.5, None), (2.0, 0.0)], "agree_mv")])
def test_a_sample_without_a_figure_fails_by_name(tmp_path, pairs, figure):
    with pytest.raises(offset_mc.OffsetError, match=rf"sample 2: no '{figure} = \.\.\.' line"):
        offset_mc.readings(write_runs(tmp_path, pairs), "tt", 3)


@pytest.mark.parametrize("text", ["vos_mv = 2.0x\nagree_mv = 0\n", "vos_mv = nan\nagree_mv = 0\n",
                                  "vos_mv = 1.0\nagree_mv = -\n", "vos_mv = 1.0\nvos_mv = 1.0\nagree_mv = 0\n",
                                  "vos_mv = 1.0\nagree_mv = -0.2\n", ""])
def test_a_garbled_sample_fails_by_name(tmp_path, text):
    folder = write_runs(tmp_path, [(1.0, 0.0), (2.0, 0.0)])
    (folder / "spec" / "offset" / "tt_sample_2" / "run.log").write_text(text)
    with pytest.raises(offset_mc.OffsetError, match="sample 2"):
        offset_mc.readings(folder, "tt", 2)


def test_a_missing_sample_log_or_folder_fails(tmp_path):
    with pytest.raises(offset_mc.OffsetError, match="no sample runs at tt"):
        offset_mc.readings(tmp_path, "tt", 3)
    folder = write_runs(tmp_path, [(1.0, 0.0), (2.0, 0.0), (3.0, 0.0)])
    (folder / "spec" / "offset" / "tt_sample_3" / "run.log").unlink()
    with pytest.raises(offset_mc.OffsetError, match="sample 3: no run.log"):
        offset_mc.readings(folder, "tt", 3)
    (folder / "spec" / "offset" / "tt_sample_3").rmdir()
    with pytest.raises(offset_mc.OffsetError, match=r"1 of the 3 samples .* samples \[3\]"):
        offset_mc.readings(folder, "tt", 3)


def test_a_stray_folder_fails(tmp_path):
    folder = write_runs(tmp_path, [(1.0, 0.0), (2.0, 0.0)])
    (folder / "spec" / "offset" / "tt_sample_2b").mkdir()
    with pytest.raises(offset_mc.OffsetError, match="tt_sample_2b is not a sample"):
        offset_mc.readings(folder, "tt", 2)


def test_a_short_or_long_run_fails(tmp_path):
    folder = write_runs(tmp_path, [(0.5 * k, 0.0) for k in range(1, 11)])
    with pytest.raises(offset_mc.OffsetError, match=r"2 of the 12 samples asked for .*\[11, 12\]"):
        offset_mc.readings(folder, "tt", 12)
    with pytest.raises(offset_mc.OffsetError, match=r"samples \[9, 10\] .* past the 8 asked for"):
        offset_mc.readings(folder, "tt", 8)


# summary

def test_summary_by_hand():
    # mean 2, deviations -1, 0, +1: sigma 1
    figures = offset_mc.summary([(1.0, 0.1), (2.0, 0.0), (3.0, 0.2)], 3)
    assert figures == {"samples": 3, "mean_mv": 2.0, "sigma_mv": 1.0, "agree_worst_mv": 0.2,
                       "agree_over": 0, "vos_mv": [1.0, 2.0, 3.0]}


@pytest.mark.parametrize("agreements", [[0.1, 0.7, 0.3], [0.7, 0.3, 0.1], [0.3, 0.1, 0.7]])
def test_the_worst_agreement_is_the_largest_in_any_order(agreements):
    pairs = [(float(k), agree) for k, agree in enumerate(agreements)]
    assert offset_mc.summary(pairs, 3)["agree_worst_mv"] == 0.7


@pytest.mark.parametrize("agree,over", [(0.49, 0), (0.5, 0), (0.51, 1)])
def test_a_sample_counts_over_only_past_the_limit(agree, over):
    figures = offset_mc.summary([(1.0, 0.0), (2.0, agree), (3.0, 0.0)], 3)
    assert figures["agree_over"] == over


def test_summary_counts_every_sample_over():
    pairs = [(1.0, 0.6), (2.0, 0.2), (3.0, 1.8), (4.0, 0.5)]
    assert offset_mc.summary(pairs, 4)["agree_over"] == 2


@pytest.mark.parametrize("pairs,samples", [([(1.0, 0.0), (2.0, 0.0)], 3), ([(1.0, 0.0), (2.0, 0.0)], 1),
                                           ([(1.0, 0.0)], 1), ([(1.0, 0.0), (math.inf, 0.0)], 2)])
def test_a_wrong_count_or_a_bad_sample_fails_the_summary(pairs, samples):
    with pytest.raises(offset_mc.OffsetError):
        offset_mc.summary(pairs, samples)


# the scratch sizes file

def test_scratch_sizes_replace_the_sizes_and_drop_the_check():
    data = committed()
    sizes = dict(data["sizes"], in_w=4.51)
    scratch = offset_mc.scratch_sizes(sizes, data)
    assert scratch["sizes"] == sizes and scratch["check"] == {}
    assert "scratch copy" in scratch["generated_by"] and "dropped" in scratch["generated_by"]
    assert {key: value for key, value in scratch.items() if key not in ("sizes", "check", "generated_by")} == \
        {key: value for key, value in data.items() if key not in ("sizes", "check", "generated_by")}
    assert data["sizes"]["in_w"] != 4.51 and data["check"]


def test_scratch_sizes_at_the_committed_sizes_keep_the_check():
    data = committed()
    scratch = offset_mc.scratch_sizes(dict(data["sizes"]), data)
    assert scratch["check"] == data["check"]
    assert "committed ones" in scratch["generated_by"]


@pytest.mark.parametrize("sizes", [{}, None, [1.0, 2.0]])
def test_scratch_sizes_refuse_no_sizes(sizes):
    with pytest.raises(offset_mc.OffsetError):
        offset_mc.scratch_sizes(sizes, committed())


def test_a_scratch_file_passes_the_readers_check(tmp_path):
    data = committed()
    scratch = offset_mc.scratch_sizes(dict(data["sizes"], in_w=4.93, in_l=0.5), data)
    file = tmp_path / "sizes.json"
    file.write_text(json.dumps(scratch, indent=1))
    assert sizing_sizes.load(file)["sizes"]["in_l"] == 0.5


def test_a_scratch_file_with_an_unknown_size_is_refused(tmp_path):
    data = committed()
    scratch = offset_mc.scratch_sizes(dict(data["sizes"], extra_w=1.0), data)
    file = tmp_path / "sizes.json"
    file.write_text(json.dumps(scratch))
    with pytest.raises(sizing_sizes.SizesError, match="unknown key sizes.extra_w"):
        sizing_sizes.load(file)


# the copy and the command line

def test_the_copy_leaves_out_build_history_and_caches(tmp_path):
    source = tmp_path / "source"
    for name in ["Makefile", "sizing/a.py", "sizing/__pycache__/a.pyc", "build/mag/x.mag", ".git/HEAD",
                 ".pytest_cache/v", "tests/build/kept.txt"]:
        (source / name).parent.mkdir(parents=True, exist_ok=True)
        (source / name).write_text(name)
    target = offset_mc.copy_tree(source, tmp_path / "copy")
    copied = sorted(str(path.relative_to(target)) for path in target.rglob("*") if path.is_file())
    assert copied == ["Makefile", "sizing/a.py", "tests/build/kept.txt"]


@pytest.mark.parametrize("inside", ["sizing/offset_mc", ".", "buildings/offset_mc"])
def test_a_folder_among_the_sources_is_refused(inside):
    with pytest.raises(offset_mc.OffsetError, match="inside the project"):
        offset_mc.sigma(committed()["sizes"], "tt", 2, 1, ROOT / inside)


@pytest.mark.parametrize("samples,jobs", [(1, 1), (0, 1), (2, 0), (2.5, 1), (True, 1)])
def test_bad_counts_are_refused_before_any_run(tmp_path, samples, jobs):
    with pytest.raises(offset_mc.OffsetError):
        offset_mc.sigma(committed()["sizes"], "tt", samples, jobs, tmp_path / "run")
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("text", ["{", "[1, 2]", "\"in_w\""])
def test_a_garbled_sizes_file_fails_the_command(tmp_path, capsys, text):
    file = tmp_path / "sizes.json"
    file.write_text(text)
    arguments = ["--sizes", str(file), "--corner", "tt", "--samples", "2", "--jobs", "1", "--out", str(tmp_path / "run")]
    assert offset_mc.main(arguments) == 1
    assert "offset_mc:" in capsys.readouterr().err
    assert not (tmp_path / "run").exists()


def test_a_missing_sizes_file_fails_the_command(tmp_path, capsys):
    arguments = ["--sizes", str(tmp_path / "none.json"), "--corner", "tt", "--samples", "2", "--jobs", "1",
                 "--out", str(tmp_path / "run")]
    assert offset_mc.main(arguments) == 1
    assert "cannot be read" in capsys.readouterr().err


def test_the_command_reads_a_whole_file_or_its_sizes(tmp_path):
    data = committed()
    whole, alone = tmp_path / "whole.json", tmp_path / "alone.json"
    whole.write_text(json.dumps(data))
    alone.write_text(json.dumps(data["sizes"]))
    assert offset_mc.given_sizes(whole) == offset_mc.given_sizes(alone) == data["sizes"]


def test_a_failed_signoff_fails_and_a_missed_row_does_not(tmp_path, monkeypatch):
    stub = tmp_path / "bin" / "signoff"
    stub.parent.mkdir()
    stub.write_text("#!/bin/sh\necho 'row offset_sigma, missed on the schematic'\nexit \"$STUB_STATUS\"\n")
    stub.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stub.parent}:/usr/bin:/bin")
    monkeypatch.setenv("STUB_STATUS", "1")
    assert offset_mc.simulate(tmp_path, "tt", 2, 1, tmp_path / "runs", tmp_path / "sim.log") == 1
    monkeypatch.setenv("STUB_STATUS", "2")
    with pytest.raises(offset_mc.OffsetError, match="signoff sim exited 2"):
        offset_mc.simulate(tmp_path, "tt", 2, 1, tmp_path / "runs", tmp_path / "sim.log")
