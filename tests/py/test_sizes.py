"""The committed sizes file, its reader, and the builds that read it."""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "py"))

from sizing import sizes as sizing_sizes  # noqa: E402
from test_area_budget import run_budget  # noqa: E402

MANIFESTS = ROOT / "build" / "mag"
MAKE_TIMEOUT_S = 300


def committed():
    return json.loads(sizing_sizes.DEFAULT.read_text())


def without(data, *keys):
    """A copy of DATA with the entry at KEYS removed."""
    copy = json.loads(json.dumps(data))
    entry = copy
    for key in keys[:-1]:
        entry = entry[key]
    del entry[keys[-1]]
    return copy


def bad_sizes(folder, case):
    """A sizes file of CASE under FOLDER, and the words that a refusal must print."""
    path = folder / f"{case}_sizes.json"
    if case == "missing":
        return path, [str(path)]
    if case == "garbled":
        text = sizing_sizes.DEFAULT.read_text()
        path.write_text(text[:len(text) // 2])
        return path, [str(path), "parse"]
    assert case == "lacking"
    path.write_text(json.dumps(without(committed(), "sizes", "xn_l")))
    return path, [str(path), "sizes.xn_l"]


CASES = ["missing", "garbled", "lacking"]


def stale(folder, names):
    """Old outputs under FOLDER, which a failed build must not leave behind."""
    paths = [folder / name for name in names]
    for path in paths:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* an output of an earlier build\n")
    return paths


def make(*arguments):
    print(f"sizes: make {' '.join(arguments)}", flush=True)
    done = subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT, capture_output=True, text=True,
                          timeout=MAKE_TIMEOUT_S, stdin=subprocess.DEVNULL)
    print(f"sizes: exit {done.returncode}", flush=True)
    return done


def assert_refused(done, words, left):
    output = done.stdout + done.stderr
    assert done.returncode != 0, f"the build passed:\n{output[-2000:]}"
    for word in words:
        assert word in output, f"'{word}' is not in the message:\n{output[-2000:]}"
    assert not [path for path in left if path.exists()], "a failed build left old outputs"


# the committed file

def test_the_committed_file_names_its_run():
    data = sizing_sizes.load()
    print(data["generated_by"])
    assert re.fullmatch(r"make sizing \(sizing/study\.py\) on commit [0-9a-f]{7,40}", data["generated_by"])


def test_the_committed_file_holds_every_size():
    data = sizing_sizes.load()
    assert set(data["sizes"]) == set(sizing_sizes.SIZE_KEYS)
    assert set(data["pair_p"]) == set(sizing_sizes.PAIR_P_KEYS)


def test_the_record_gives_pair_p_its_sizes():
    data = sizing_sizes.load()
    result = sizing_sizes.result(data)
    assert result["pair_p"]["w"] == data["sizes"]["in_w"] and result["pair_p"]["l"] == data["sizes"]["in_l"]
    assert result["sizes"] == data["sizes"]


def test_written_refuses_a_pair_p_off_its_sizes():
    result = sizing_sizes.result(sizing_sizes.load())
    result["pair_p"]["w"] += 0.005
    with pytest.raises(sizing_sizes.SizesError, match="in_w"):
        sizing_sizes.written(result, "make sizing (sizing/study.py) on commit 0000000", {})


# the reader

@pytest.mark.parametrize("case", CASES)
def test_the_reader_refuses(tmp_path, case):
    path, words = bad_sizes(tmp_path, case)
    with pytest.raises(sizing_sizes.SizesError) as error:
        sizing_sizes.load(path)
    print(error.value)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("value,match", [("wide", "not a number"), (True, "not a number"), (0, "not a positive size"),
                                         (-1.0, "not a positive size")])
def test_a_size_that_is_no_size_is_refused(tmp_path, value, match):
    data = committed()
    data["sizes"]["lin_w"] = value
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(sizing_sizes.SizesError, match=rf"sizes\.lin_w.*{match}"):
        sizing_sizes.load(path)


def test_a_fractional_finger_count_is_refused(tmp_path):
    data = committed()
    data["sizes"]["in_fingers"] = 15.5
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(sizing_sizes.SizesError, match="in_fingers"):
        sizing_sizes.load(path)


def test_a_file_without_pair_p_choices_is_refused(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(without(committed(), "pair_p", "pattern")))
    with pytest.raises(sizing_sizes.SizesError, match=r"pair_p\.pattern"):
        sizing_sizes.load(path)


def test_the_environment_moves_the_file(tmp_path, monkeypatch):
    monkeypatch.setenv("MEGRO_SIZES", str(tmp_path / "elsewhere.json"))
    assert sizing_sizes.path() == tmp_path / "elsewhere.json"
    monkeypatch.setenv("MEGRO_SIZES", "")
    assert sizing_sizes.path() == sizing_sizes.DEFAULT


# the builds that read it

@pytest.mark.parametrize("case", CASES)
def test_make_gds_stops(tmp_path, case):
    path, words = bad_sizes(tmp_path, case)
    build = tmp_path / "build"
    left = stale(build, ["mag/pair_n.mag", "mag/pair_p.json", "spice/lat.spice", "gds/pair_p.gds"])
    done = make("gds", "BLOCK=megro", f"MEGRO_BUILD={build}", f"MEGRO_SIZES={path}")
    assert_refused(done, words, left)
    assert not list(build.glob("mag/*.mag")), "a cell was drawn before the sizes were read"


@pytest.mark.parametrize("case", CASES)
def test_make_netlist_stops(tmp_path, case):
    path, words = bad_sizes(tmp_path, case)
    netlists = tmp_path / "xschem"
    left = stale(netlists, ["dtcomp.spice", "dtcomp_conv.spice", "tb_tran.spice", "tb_offset.spice"])
    done = make("netlist", f"NETLISTS={netlists}", f"MEGRO_SIZES={path}")
    assert_refused(done, words, left)


@pytest.mark.parametrize("case", CASES)
def test_the_area_budget_stops(tmp_path, case):
    path, words = bad_sizes(tmp_path, case)
    build = tmp_path / "build"
    left = stale(build, ["mag/input_2x8.mag", "mag/input_2x8.json", "spice/latch.spice"])
    assert_refused(run_budget(build, path), words, left)


def test_schematics_of_other_sizes_are_refused(tmp_path):
    data = committed()
    data["sizes"]["rst_w"] += 0.5
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    done = subprocess.run([sys.executable, "xschem/make_schematics.py", "--check", "--sizes", str(path)], cwd=ROOT,
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode != 0 and "dtcomp_preamp.sch" in done.stderr
    assert "dtcomp_latch.sch" not in done.stderr


def test_the_committed_schematics_are_the_sizes():
    done = subprocess.run([sys.executable, "xschem/make_schematics.py", "--check"], cwd=ROOT, capture_output=True,
                          text=True)
    print(done.stderr)
    assert done.returncode == 0


# the library cells against it

def manifest(cell):
    path = MANIFESTS / f"{cell}.json"
    if not path.is_file():
        pytest.fail(f"no {path}: run `make gds BLOCK=megro` first")
    return json.loads(path.read_text())


def test_pair_p_is_drawn_at_the_sizes():
    data = sizing_sizes.load()
    drawn = manifest("pair_p")
    sizes = data["sizes"]
    assert drawn["pattern"] == data["pair_p"]["pattern"] and drawn["dummies"] == data["pair_p"]["dummies"]
    for device in ("A", "B"):
        entry = drawn["devices"][device]
        assert entry["model"] == data["pair_p"]["dev"]
        assert (entry["w"], entry["l"], entry["fingers"]) == pytest.approx((sizes["in_w"], sizes["in_l"],
                                                                            sizes["in_fingers"]))


def test_the_record_names_no_folder_of_this_machine():
    text = sizing_sizes.DEFAULT.read_text()
    assert str(ROOT) not in text
    found = sizing_sizes.relative({"runs": f"{ROOT}/build/sizing/study/x", "list": [f"{ROOT}/build/y", 1.5]})
    assert found == {"runs": "build/sizing/study/x", "list": ["build/y", 1.5]}
