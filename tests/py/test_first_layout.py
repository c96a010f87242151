"""First layout's calibration record"""

import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import first_layout  # noqa: E402
from sizing.first_layout import FirstLayoutError  # noqa: E402

PERIOD_NS = 10.0
EDGE_NS = 5.01


def periods(dv0=(0.9,) * 9, regen=(0.4,) * 9):
    return [{"vid_sign": 1 if index % 2 == 0 else -1, "decided_v": 1.2, "t_dv0_ns": dv0[index],
             "t_regen_ns": regen[index], "delay_ns": dv0[index] + regen[index]} for index in range(9)]


def corner_entry(scale=1.0, wrong=0):
    figures = {"delay_ns": 1.3 * scale, "t_dv0_ns": 0.9 * scale, "t_regen_ns": 0.4 * scale,
               "energy_fj": 260.0, "energy_conv_fj": 390.0, "saving_pct": 33.0}
    return {"schematic": dict(figures), "extracted": {name: value * 2 for name, value in figures.items()},
            "check_left_out": wrong > 0, "wrong_periods": wrong,
            "periods": {"schematic": periods(), "extracted": periods()}}


def latch_entry(scale):
    entry = {"scale": scale, "xn_w": 1.0 * scale, "xp_w": 0.84 * scale}
    for corner in first_layout.CORNERS:
        entry[corner] = {"schematic_ps": 50.0, "extracted_ps": 100.0}
    return entry


def record():
    return {"generated_by": "python3 -m sizing.first_layout on commit 14f5e4f",
            "sizes": {"xn_w": 1.0, "xp_w": 0.84, "in_fingers": 16},
            "split": {"tt": corner_entry(), "ss": corner_entry(2.0, wrong=1), "ff": corner_entry(0.6)},
            "latch": {cell: latch_entry(scale) for cell, (_, scale) in first_layout.LATCHES.items()}}


def written(tmp_path, data):
    file = tmp_path / "first_layout.json"
    file.write_text(json.dumps(data))
    return file


def tran_log(dv0=(0.9,) * 9, regen=(0.4,) * 9, printed=None, wrong=None, drop=None):
    """A tran log as ngspice writes it: each period's measures, then the echoed figures.
    PRINTED replaces the echoed figures, WRONG prints the count of wrong periods in their
    place, and DROP leaves out one measure of the last period."""
    lines = []
    for index in range(9):
        edge = (EDGE_NS + index * PERIOD_NS) * 1e-9
        split = edge + dv0[index] * 1e-9
        crossed = split + regen[index] * 1e-9
        measures = {"decided_lim": 1.2 * (1 if index % 2 == 0 else -1), "decided_conv": 1.2,
                    "edge": edge, "crossed_lim": crossed, "crossed_conv": crossed,
                    "split_lim": split, "split_conv": split}
        for name, value in measures.items():
            if not (index == 8 and name == drop):
                lines.append(f"{name:<20}=  {value:.6e}")
    lines.append("spent_lim           =  2.1e-12 from=  1.00000e-08 to=  9.00000e-08")
    if wrong is not None:
        lines.append(f"{wrong} wrong or undecided periods no figure printed")
    else:
        figures = printed if printed is not None else {
            "delay_ns": max(a + b for a, b in zip(dv0, regen)), "delay_conv_ns": 1.0,
            "energy_fj": 263.5, "energy_conv_fj": 391.7, "saving_pct": 32.7,
            "t_dv0_ns": max(dv0), "t_regen_ns": max(regen)}
        lines += [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines.append("vthp_v = 0.267821")
    return "\n".join(lines) + "\n"


# load

def test_a_whole_record_loads(tmp_path):
    print("loading a whole record")
    assert first_layout.load(written(tmp_path, record()))["split"]["ss"]["wrong_periods"] == 1


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(FirstLayoutError, match="cannot be read"):
        first_layout.load(tmp_path / "none.json")


@pytest.mark.parametrize("text", ["{\"split\": ", "", "[1, 2]", "\"record\""])
def test_a_garbled_file_fails(tmp_path, text):
    file = tmp_path / "first_layout.json"
    file.write_text(text)
    with pytest.raises(FirstLayoutError):
        first_layout.load(file)


def test_a_file_not_utf8_fails(tmp_path):
    file = tmp_path / "first_layout.json"
    file.write_bytes(b"\xff\xfe{}")
    with pytest.raises(FirstLayoutError, match="cannot be read"):
        first_layout.load(file)


@pytest.mark.parametrize("path", [
    ("generated_by",), ("sizes",), ("split",), ("latch",), ("split", "ss"), ("split", "tt", "extracted"),
    ("split", "ff", "schematic", "t_regen_ns"), ("split", "tt", "check_left_out"),
    ("split", "ss", "wrong_periods"), ("split", "tt", "periods", "extracted"),
    ("latch", "lat_4x"), ("latch", "lat", "xn_w"), ("latch", "lat_8x", "ss"),
    ("latch", "lat_2x", "ff", "schematic_ps")])
def test_a_missing_key_fails_naming_it(tmp_path, path):
    data = record()
    parent = data
    for key in path[:-1]:
        parent = parent[key]
    del parent[path[-1]]
    with pytest.raises(FirstLayoutError, match=re.escape(".".join(path) + " is missing")):
        first_layout.load(written(tmp_path, data))


def test_the_optional_energies_may_be_missing(tmp_path):
    data = record()
    for name in ("energy_fj", "energy_conv_fj", "saving_pct"):
        del data["split"]["ss"]["extracted"][name]
    first_layout.load(written(tmp_path, data))


@pytest.mark.parametrize("value", [0.0, -1e-9, -100.0, "100", None, True, [100.0]])
def test_a_tau_not_positive_fails(tmp_path, value):
    data = record()
    data["latch"]["lat"]["ss"]["extracted_ps"] = value
    with pytest.raises(FirstLayoutError, match="latch.lat.ss.extracted_ps"):
        first_layout.load(written(tmp_path, data))


def test_a_tau_just_above_zero_loads(tmp_path):
    data = record()
    data["latch"]["lat"]["ss"]["extracted_ps"] = 1e-9
    first_layout.load(written(tmp_path, data))


@pytest.mark.parametrize("text", ["NaN", "Infinity", "-Infinity"])
def test_a_figure_not_finite_fails(tmp_path, text):
    file = written(tmp_path, record())
    file.write_text(file.read_text().replace('"t_dv0_ns": 1.8', f'"t_dv0_ns": {text}', 1))
    with pytest.raises(FirstLayoutError, match="t_dv0_ns"):
        first_layout.load(file)


@pytest.mark.parametrize("value", [0.0, -0.5])
def test_a_split_not_positive_fails(tmp_path, value):
    data = record()
    data["split"]["ff"]["extracted"]["t_regen_ns"] = value
    with pytest.raises(FirstLayoutError, match="split.ff.extracted.t_regen_ns"):
        first_layout.load(written(tmp_path, data))


def test_a_negative_saving_loads(tmp_path):
    data = record()
    data["split"]["tt"]["extracted"]["saving_pct"] = -1.0
    first_layout.load(written(tmp_path, data))


def test_an_unknown_key_fails(tmp_path):
    data = record()
    data["split"]["sf"] = corner_entry()
    with pytest.raises(FirstLayoutError, match="split.sf"):
        first_layout.load(written(tmp_path, data))


@pytest.mark.parametrize("left_out, wrong", [(True, 0), (False, 1), ("yes", 1), (True, -1), (True, 1.0)])
def test_a_flag_and_count_that_disagree_fail(tmp_path, left_out, wrong):
    data = record()
    data["split"]["ss"]["check_left_out"] = left_out
    data["split"]["ss"]["wrong_periods"] = wrong
    with pytest.raises(FirstLayoutError, match="split.ss"):
        first_layout.load(written(tmp_path, data))


@pytest.mark.parametrize("scale", [2, 1.5, True, "1"])
def test_a_wrong_scale_fails(tmp_path, scale):
    data = record()
    data["latch"]["lat"]["scale"] = scale
    with pytest.raises(FirstLayoutError, match="latch.lat.scale"):
        first_layout.load(written(tmp_path, data))


@pytest.mark.parametrize("count", [8, 10])
def test_a_period_list_of_the_wrong_length_fails(tmp_path, count):
    data = record()
    data["split"]["tt"]["periods"]["extracted"] = (periods() * 2)[:count]
    with pytest.raises(FirstLayoutError, match="split.tt.periods.extracted"):
        first_layout.load(written(tmp_path, data))


# read_tran and read_periods

def test_a_log_with_its_figures_reads():
    print("reading a tran log with figures")
    figures, wrong = first_layout.read_tran(tran_log())
    assert wrong == 0
    assert figures == {"delay_ns": 1.3, "t_dv0_ns": 0.9, "t_regen_ns": 0.4, "energy_fj": 263.5,
                       "energy_conv_fj": 391.7, "saving_pct": 32.7}


def test_a_log_with_wrong_periods_reads_their_count():
    assert first_layout.read_tran(tran_log(wrong=3)) == ({}, 3)


@pytest.mark.parametrize("log", [
    "vthp_v = 0.27\n",
    "",
    tran_log(wrong=0),
    tran_log() + "1 wrong or undecided periods no figure printed\n",
    tran_log(printed={"delay_ns": 1.3, "t_dv0_ns": 0.9}),
    tran_log(printed={"delay_ns": 1.3, "t_dv0_ns": 0.9, "t_regen_ns": float("nan")}),
    tran_log(printed={"delay_ns": 1.3, "t_dv0_ns": 0.9, "t_regen_ns": -0.4}),
    tran_log() + "delay_ns = 1.4\n",
    tran_log().replace("delay_ns = 1.3", "delay_ns = fast"),
])
def test_a_log_without_usable_figures_fails(log):
    with pytest.raises(FirstLayoutError):
        first_layout.read_tran(log, "run.log")


def test_the_energies_are_read_where_printed():
    figures, _ = first_layout.read_tran(tran_log(printed={"delay_ns": 1.3, "t_dv0_ns": 0.9,
                                                         "t_regen_ns": 0.4}))
    assert set(figures) == {"delay_ns", "t_dv0_ns", "t_regen_ns"}


@pytest.mark.parametrize("slowest", [0, 8])
def test_the_periods_give_the_printed_maxima_wherever_the_slowest_is(slowest):
    dv0 = [0.9] * 9
    regen = [0.4] * 9
    dv0[slowest] = 1.1
    regen[8 - slowest] = 0.7
    log = tran_log(dv0, regen)
    figures, _ = first_layout.read_tran(log)
    found = first_layout.read_periods(log, figures)
    assert [period["vid_sign"] for period in found[:3]] == [1, -1, 1]
    assert found[slowest]["t_dv0_ns"] == pytest.approx(1.1)
    assert found[8 - slowest]["t_regen_ns"] == pytest.approx(0.7)


@pytest.mark.parametrize("name, factor", [("t_dv0_ns", 1.002), ("t_regen_ns", 0.998), ("delay_ns", 1.002)])
def test_periods_that_miss_a_printed_figure_fail(name, factor):
    log = tran_log()
    figures, _ = first_layout.read_tran(log)
    figures[name] *= factor
    with pytest.raises(FirstLayoutError, match=name):
        first_layout.read_periods(log, figures)


def test_periods_within_the_printed_digits_read():
    log = tran_log()
    figures, _ = first_layout.read_tran(log)
    figures["t_dv0_ns"] *= 1.0009
    first_layout.read_periods(log, figures)


@pytest.mark.parametrize("name", ["edge", "split_lim", "crossed_lim", "decided_lim"])
def test_a_missing_measure_fails(name):
    log = tran_log(drop=name)
    figures, _ = first_layout.read_tran(log)
    with pytest.raises(FirstLayoutError, match=name):
        first_layout.read_periods(log, figures)


def test_a_split_after_the_decision_fails():
    log = tran_log(regen=(0.4,) * 8 + (-0.1,))
    figures = {"delay_ns": 1.3, "t_dv0_ns": 0.9, "t_regen_ns": 0.4}
    with pytest.raises(FirstLayoutError, match="period 9"):
        first_layout.read_periods(log, figures)


# read_latch

def latch_log(**changes):
    taus = {"tau_ps": 118.85, "tau_2x_ps": 87.15, "tau_4x_ps": 68.69, "tau_8x_ps": 60.59}
    taus.update(changes)
    return "".join(f"{name} = {value}\n" for name, value in taus.items() if value is not None)


def test_a_latch_log_reads_every_cell():
    assert first_layout.read_latch(latch_log()) == {"lat": 118.85, "lat_2x": 87.15, "lat_4x": 68.69,
                                                    "lat_8x": 60.59}


@pytest.mark.parametrize("changes", [{"tau_8x_ps": None}, {"tau_ps": 0}, {"tau_2x_ps": -3.0},
                                     {"tau_4x_ps": "nan"}, {"tau_ps": "slow"}])
def test_a_latch_log_without_a_usable_tau_fails(changes):
    with pytest.raises(FirstLayoutError):
        first_layout.read_latch(latch_log(**changes))


# without_check

DECK = "let wrong = 0\nset rail = $&rail\nset wrong = $&wrong\nif wrong eq 0\necho delay_ns = 1\nend\n"


def test_the_check_is_left_out_once_before_the_gate():
    deck = first_layout.without_check(DECK)
    lines = deck.splitlines()
    assert lines.index("let wrong = 0", 1) == lines.index("set wrong = $&wrong") - 1
    assert deck.count("let wrong = 0") == 2


@pytest.mark.parametrize("deck", [DECK.replace("if wrong eq 0\n", ""), DECK.replace("set wrong", "set fault"),
                                  DECK + "set wrong = 1\n", DECK + "if wrong eq 0\nend\n"])
def test_a_deck_without_one_check_fails(deck):
    with pytest.raises(FirstLayoutError):
        first_layout.without_check(deck)


# the tree

def test_the_commit_comes_from_a_branch_ref(tmp_path):
    (tmp_path / ".git" / "refs" / "heads").mkdir(parents=True)
    (tmp_path / ".git" / "HEAD").write_text("ref: refs/heads/main\n")
    (tmp_path / ".git" / "refs" / "heads" / "main").write_text("14f5e4f" + "0" * 33 + "\n")
    assert first_layout.commit_of(tmp_path) == "14f5e4f"


def test_the_commit_comes_from_packed_refs(tmp_path):
    (tmp_path / ".git").mkdir()
    (tmp_path / ".git" / "HEAD").write_text("ref: refs/heads/main\n")
    (tmp_path / ".git" / "packed-refs").write_text("# pack-refs\n" + "ab" * 20 + " refs/heads/main\n")
    assert first_layout.commit_of(tmp_path) == "abababa"


@pytest.mark.parametrize("head", [None, "ref: refs/heads/gone\n", "not a commit\n"])
def test_a_tree_without_a_commit_fails(tmp_path, head):
    if head is not None:
        (tmp_path / ".git").mkdir()
        (tmp_path / ".git" / "HEAD").write_text(head)
    with pytest.raises(FirstLayoutError, match="--commit"):
        first_layout.commit_of(tmp_path)


def manifests(tree, xn_w=1.0, xp_w=0.84):
    folder = tree / "build" / "lib" / "mag"
    folder.mkdir(parents=True)
    for cell, (_, scale) in first_layout.LATCHES.items():
        devices = {"N1": {"w": xn_w * scale / 2, "fingers": 2}, "P1": {"w": xp_w * scale / 2, "fingers": 2}}
        (folder / f"{cell}.json").write_text(json.dumps({"devices": devices}))


def test_the_latch_widths_come_from_the_manifests(tmp_path):
    manifests(tmp_path)
    widths = first_layout.latch_widths(tmp_path, {"xn_w": 1.0, "xp_w": 0.84})
    assert widths["lat_8x"] == {"scale": 8, "xn_w": 8.0, "xp_w": 6.72}


@pytest.mark.parametrize("sizes", [{"xn_w": 1.005, "xp_w": 0.84}, {"xn_w": 1.0, "xp_w": 0.835}, {"xn_w": 1.0}])
def test_a_latch_drawn_at_other_widths_fails(tmp_path, sizes):
    manifests(tmp_path)
    with pytest.raises(FirstLayoutError, match="not"):
        first_layout.latch_widths(tmp_path, sizes)


def test_a_missing_manifest_fails(tmp_path):
    manifests(tmp_path)
    (tmp_path / "build" / "lib" / "mag" / "lat_2x.json").unlink()
    with pytest.raises(FirstLayoutError, match="lat_2x"):
        first_layout.latch_widths(tmp_path, {"xn_w": 1.0, "xp_w": 0.84})


@pytest.mark.parametrize("count", [0, 2])
def test_a_bench_without_one_run_folder_fails(tmp_path, count):
    for index in range(count):
        folder = tmp_path / "spec" / "tran" / f"ss_vid_0.00{index + 1}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("")
    with pytest.raises(FirstLayoutError, match=f"{count} runs"):
        first_layout.run_folder(tmp_path, "tran", "ss")


def test_the_run_folder_of_a_corner_is_found(tmp_path):
    for name in ("ss_vid_0.001", "tt_vid_0.001"):
        (tmp_path / "spec" / "tran" / name).mkdir(parents=True)
        (tmp_path / "spec" / "tran" / name / "run.log").write_text("")
    assert first_layout.run_folder(tmp_path, "tran", "ss").name == "ss_vid_0.001"


# derate

@pytest.mark.parametrize("cell, expected", [("lat", 1.8 * 2.0 + 0.8 * 2.0), ("lat_8x", 1.8 * 2.0 + 0.8 * 1.5)])
def test_a_delay_is_derated_by_each_part_own_ratio(cell, expected):
    data = record()
    data["latch"]["lat_8x"]["ss"]["extracted_ps"] = 75.0
    assert first_layout.derate(data, "ss", 1.8, 0.8, cell) == pytest.approx(expected)


def test_the_summary_names_every_corner_and_cell():
    text = first_layout.summary(record())
    assert all(name in text for name in ("tt", "ss", "ff", "lat_2x", "lat_8x", "t_regen_ns"))

