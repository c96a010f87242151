"""The committed sizes file, its reader, and the builds that read it."""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "py"))

from sizing import core  # noqa: E402
from sizing import sizes as sizing_sizes  # noqa: E402
from test_area_budget import run_budget  # noqa: E402

MANIFESTS = ROOT / "build" / "lib" / "mag"
MAKE_TIMEOUT_S = 300
CASES_FOLDER = ROOT / "tests" / "cases" / "sizes"
BAD_FILES = sorted(path.stem for path in CASES_FOLDER.glob("*.json"))
# Root reads a file of mode 000, so that case is read by the check as the user nobody
READABLE_FILES = [name for name in BAD_FILES if "mode" not in json.loads((CASES_FOLDER / f"{name}.json").read_text())]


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


def bad_file(folder, name):
    """The committed sizes file changed as case NAME of tests/cases/sizes says, under FOLDER,
    and the words that a refusal must print."""
    case = json.loads((CASES_FOLDER / f"{name}.json").read_text())
    text = sizing_sizes.DEFAULT.read_text()
    top = text.index('"sizes": {'), text.index('"pair_p": {')
    for edit in case["edits"]:
        found = re.search(edit["find"], text)
        assert found and top[0] < found.start() < top[1] or "dev" in edit["find"], f"{name}: {edit['find']}"
        text = text[:found.start()] + found.expand(edit["put"]) + text[found.end():]
    path = folder / f"{name}_sizes.json"
    path.write_bytes((case["before"] + text + case["after"]).encode("utf-8"))
    if "mode" in case:
        path.chmod(int(case["mode"], 8))
    return path, [str(path), *case["refusal"]]


def as_user(command, user):
    """COMMAND, a python3 command line, run as USER through setpriv where USER is given."""
    if user is None:
        return command
    setpriv = shutil.which("setpriv")
    if setpriv is None or not Path("/usr/bin/python3").is_file():
        pytest.fail("reading as another user needs setpriv and /usr/bin/python3")
    return [setpriv, f"--reuid={user}", f"--regid={user}", "--clear-groups", "/usr/bin/python3", *command[1:]]


def check_command(path):
    """python3 -m sizing.sizes check PATH; the finished process."""
    command = [sys.executable, "-m", "sizing.sizes", "check", str(path)]
    print(f"sizes: {' '.join(command)}", flush=True)
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)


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

def assert_load_refuses(path, words):
    with pytest.raises(sizing_sizes.SizesError) as error:
        sizing_sizes.load(path)
    print(error.value)
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("case", CASES)
def test_the_reader_refuses(tmp_path, case):
    assert_load_refuses(*bad_sizes(tmp_path, case))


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


# every case of a bad file, at each reader

@pytest.mark.parametrize("name", READABLE_FILES)
def test_the_reader_refuses_the_bad_file(tmp_path, name):
    assert_load_refuses(*bad_file(tmp_path, name))


def test_a_file_that_cannot_be_read_is_refused_without_a_traceback():
    """Root reads a file of mode 000, so the readers run as the user nobody there, from a copy
    of their code in a folder that every user may enter (the project's own may be under /root)."""
    user = "65534" if os.geteuid() == 0 else None
    copy = Path(tempfile.mkdtemp(prefix="megro_unreadable_"))
    try:
        copy.chmod(0o755)
        for folder in ("sizing", "xschem", "megro"):
            shutil.copytree(ROOT / folder, copy / folder, ignore=shutil.ignore_patterns("*.json", "*.sch", "*.sym"))
        path, words = bad_file(copy, "unreadable")
        reader = copy / "read.tcl"
        reader.write_text("package require json\n"
                          f"namespace eval megro {{variable here {copy / 'megro'}}}\n"
                          "source megro/sizes.tcl\n"
                          f"set megro::sizes::file {path}\n"
                          "if {[catch {megro::sizes::get reader sizes in_w} message]} {puts stderr $message; exit 1}\n")

        # the check, the schematic writer that make netlist runs first, and megro's reader
        for command in ([sys.executable, "-m", "sizing.sizes", "check", str(path)],
                        [sys.executable, "xschem/make_schematics.py", "--check", "--sizes", str(path)],
                        ["tclsh", str(reader)]):
            if command[0] == "tclsh" and user:
                command = [shutil.which("setpriv"), f"--reuid={user}", f"--regid={user}", "--clear-groups",
                           shutil.which("tclsh"), *command[1:]]
            else:
                command = as_user(command, user)
            print(f"sizes: {' '.join(command)}", flush=True)
            done = subprocess.run(command, cwd=copy, capture_output=True, text=True, stdin=subprocess.DEVNULL)
            print(done.stdout + done.stderr)
            assert done.returncode != 0 and "Traceback" not in done.stderr
            for word in words:
                assert word in done.stderr
    finally:
        shutil.rmtree(copy, ignore_errors=True)


@pytest.mark.parametrize("name", READABLE_FILES)
def test_the_check_command_refuses_the_bad_file(tmp_path, name):
    path, words = bad_file(tmp_path, name)
    done = check_command(path)
    print(done.stderr)
    assert done.returncode == 1 and done.stdout == ""
    for word in words:
        assert word in done.stderr


def test_the_check_command_passes_the_committed_file():
    done = check_command(sizing_sizes.DEFAULT)
    assert done.returncode == 0 and "passes its check" in done.stdout


def test_a_garbled_check_command_fails():
    done = subprocess.run([sys.executable, "-m", "sizing.sizes", "chek"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 2


@pytest.mark.parametrize("name", READABLE_FILES)
def test_make_netlist_refuses_the_bad_file(tmp_path, name):
    path, words = bad_file(tmp_path, name)
    netlists = tmp_path / "xschem"
    left = stale(netlists, ["dtcomp.spice", "dtcomp_conv.spice", "tb_tran.spice", "tb_offset.spice"])
    assert_refused(make("netlist", f"NETLISTS={netlists}", f"MEGRO_SIZES={path}"), words, left)


@pytest.mark.parametrize("name", READABLE_FILES)
def test_make_gds_refuses_the_bad_file(tmp_path, name):
    path, words = bad_file(tmp_path, name)
    build = tmp_path / "build"
    left = stale(build, ["mag/pair_n.mag", "mag/pair_p.json", "spice/lat.spice", "gds/pair_p.gds"])
    assert_refused(make("gds", "BLOCK=megro", f"MEGRO_BUILD={build}", f"MEGRO_SIZES={path}"), words, left)
    assert not list(build.glob("*/*")), "a cell was drawn before the sizes were read"


@pytest.mark.parametrize("name", READABLE_FILES)
def test_make_budget_refuses_the_bad_file(tmp_path, name):
    path, words = bad_file(tmp_path, name)
    build = tmp_path / "budget"
    assert_refused(make("budget", f"BUDGET_BUILD={build}", f"MEGRO_SIZES={path}"), words, [])
    assert not build.exists()


def test_the_tcl_reader_refuses_every_bad_file(tmp_path):
    """megro's own reader, which megro::xlatch and the block scripts call in Magic, on every
    case in one Magic session."""
    files = {name: bad_file(tmp_path, name) for name in READABLE_FILES}
    lines = ["package require megro"]
    for name, (path, _) in files.items():
        lines += [f"set megro::sizes::file {path}",
                  f"catch {{megro::sizes::get reader sizes in_w}} message",
                  'puts "case ' + name + ': [string map {\\n { }} $message]"']
    lines += [f"set megro::sizes::file {sizing_sizes.DEFAULT}",
              "puts \"committed: [megro::sizes::number reader sizes in_w]\"", "quit -noprompt"]
    script = tmp_path / "read_every_case.tcl"
    script.write_text("\n".join(lines) + "\n")
    env = dict(os.environ, TCLLIBPATH=str(ROOT / "megro"), MEGRO_BUILD=str(tmp_path / "build"))
    done = subprocess.run(["magic", "-dnull", "-noconsole", str(script)], cwd=ROOT, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=MAKE_TIMEOUT_S)
    print(done.stdout[-3000:])
    said = dict(re.findall(r"^case (\w+): (.*)$", done.stdout, re.MULTILINE))
    assert sorted(said) == sorted(files)
    for name, (path, words) in files.items():
        for word in words:
            assert word in said[name], f"{name}: '{word}' is not in {said[name]!r}"
    assert re.search(r"^committed: [0-9.]+$", done.stdout, re.MULTILINE)


# each bound just inside and just past

@pytest.mark.parametrize("key,value,match", [
    ("in_l", 0.35, None), ("in_l", 0.345, "least 0.35 um of pfet_01v8_lvt"),
    ("rst_l", 0.15, None), ("rst_l", 0.145, "least 0.15 um of nfet_01v8"),
    ("lin_l", 20.2, None), ("lin_l", 20.205, "greatest 20.2 um of nfet_01v8_lvt"),
    ("inv_p_w", 100, None), ("inv_p_w", 100.005, "greatest 100 um of pfet_01v8"),
    ("lrst_w", 0.42, None), ("lrst_w", 0.415, "least 0.42 um of pfet_01v8"),
    ("tail_x", 50, None), ("tail_x", 50.005, "draws 100.01 um, which is over the greatest 100 um"),
    ("xn_w", 0.84, None), ("xn_w", 0.83, "draws 0.415 um, which is under the least 0.42 um"),
    ("xp_w", 0.85, None), ("xp_w", 0.845, "draws 0.4225 um, which is off the 0.005 um grid"),
    ("rst_w", 1.005, None), ("rst_w", 1.003, "off the 0.005 um grid"),
])
def test_each_size_bound_on_both_sides(tmp_path, key, value, match):
    data = committed()
    data["sizes"][key] = value
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    if match is None:
        sizing_sizes.load(path)
        return
    with pytest.raises(sizing_sizes.SizesError, match=rf"sizes\.{key} .*{re.escape(match)}"):
        sizing_sizes.load(path)


@pytest.mark.parametrize("pattern,fingers,match", [
    ("ABBAABBA/BAABBAAB", 16, None), ("ABBA", 4, None), ("ABBA", 6, "draws 4 and 4 fingers"),
    ("ABBB", 4, "draws 2 and 6 fingers"), ("ABBA/", 4, "rows of A and B"), ("ACCA", 4, "rows of A and B"),
])
def test_the_finger_count_is_the_patterns(tmp_path, pattern, fingers, match):
    data = committed()
    data["pair_p"]["pattern"] = pattern
    data["sizes"]["in_fingers"] = fingers
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    if match is None:
        sizing_sizes.load(path)
        return
    with pytest.raises(sizing_sizes.SizesError, match=re.escape(match)):
        sizing_sizes.load(path)


# the block's fingers

def assert_checked(tmp_path, data, match):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    if match is None:
        sizing_sizes.load(path)
        return
    with pytest.raises(sizing_sizes.SizesError, match=re.escape(match)) as error:
        sizing_sizes.load(path)
    print(error.value)


@pytest.mark.parametrize("key,value,match", [
    ("tail_x", 7.04, None), ("tail_x", 7.035, "sizes.tail_x of 7.035 um gives fingers of 0.879375 um for the tail "
                                               "and limiters, off the 0.005 um grid"),
    ("tail_x", 3.36, None), ("tail_x", 3.32, "sizes.tail_x of 3.32 um gives fingers of 0.415 um for the tail and "
                                             "limiters, under the least 0.42 um of pfet_01v8_lvt"),
    ("lin_w", 6.02, None), ("lin_w", 6.01, "sizes.lin_w of 6.01 um gives fingers of 1.5025 um for the latch "
                                           "inputs, off the 0.005 um grid"),
    ("lin_w", 1.68, None), ("lin_w", 1.66, "sizes.lin_w of 1.66 um gives fingers of 0.415 um for the latch "
                                           "inputs, under the least 0.42 um of nfet_01v8_lvt"),
])
def test_each_block_finger_on_both_sides(tmp_path, key, value, match):
    data = committed()
    data["sizes"][key] = value
    assert_checked(tmp_path, data, match)


@pytest.mark.parametrize("pattern,fingers,in_w,match", [
    ("ABBAABBA/BAABBAAB", 16, 50, None),
    ("ABBAABBA/BAABBAAB", 16, 50.005, "sizes.in_w of 50.005 um gives fingers of 100.01 um for the input pair "
                                      "folded into one row, over the greatest 100 um of pfet_01v8_lvt"),
    ("ABBA/BAAB/ABBA/BAAB", 16, 25, None), ("ABBA/BAAB/ABBA/BAAB", 16, 25.005, "fingers of 100.02 um"),
    ("ABBA", 4, 100, None),
])
def test_the_input_pair_is_folded_into_one_row(tmp_path, pattern, fingers, in_w, match):
    data = committed()
    data["pair_p"]["pattern"] = pattern
    data["sizes"]["in_fingers"] = fingers
    data["sizes"]["in_w"] = in_w
    assert_checked(tmp_path, data, match)


@pytest.mark.parametrize("pattern,fingers,match", [
    ("ABABBABA/BABAABAB", 16, None),
    ("AABBAABB/BBAABBAA", 16, "first row AABBAABB of pair_p.pattern AABBAABB/BBAABBAA as its input pair, and that "
                              "row is not common-centroid"),
    ("ABAB/BABA", 8, "first row ABAB"), ("AAAB/BBBA", 8, "first row AAAB"),
])
def test_the_first_row_of_the_pattern_is_common_centroid(tmp_path, pattern, fingers, match):
    data = committed()
    data["pair_p"]["pattern"] = pattern
    data["sizes"]["in_fingers"] = fingers
    assert_checked(tmp_path, data, match)


def test_the_check_command_names_the_block_finger(tmp_path):
    data = committed()
    data["sizes"]["tail_x"] = 7.01
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    done = check_command(path)
    print(done.stderr)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr == (f"sizes: {path}: sizes.tail_x of 7.01 um gives fingers of 0.87625 um for the tail and "
                           "limiters, off the 0.005 um grid\n")


@pytest.mark.parametrize("where,key", [((), "generated_By"), (("pair_p",), "dummies_"),
                                       (("study",), "unmet_"), (("check",), "vth_extra")])
def test_an_unknown_key_at_any_level_is_refused(tmp_path, where, key):
    data = committed()
    entry = data
    for step in where:
        entry = entry[step]
    entry[key] = {"value": 1.0, "tolerance": 0.1} if where == ("check",) else 1
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    with pytest.raises(sizing_sizes.SizesError, match=re.escape(f"unknown key {'.'.join([*where, key])}")):
        sizing_sizes.load(path)


def test_a_key_repeated_deep_in_the_record_is_refused(tmp_path):
    text = sizing_sizes.DEFAULT.read_text().replace('"made_by": ', '"made_by": "x",\n  "made_by": ', 1)
    path = tmp_path / "sizes.json"
    path.write_text(text)
    with pytest.raises(sizing_sizes.SizesError, match=r"study\.made_by twice"):
        sizing_sizes.load(path)


@pytest.mark.parametrize("text,match", [("NaN", "not a JSON number"), ("-1", "under the least 0"), ("0", None),
                                        ("1.5", "not a whole number")])
def test_dummies_and_constants(tmp_path, text, match):
    raw = re.sub(r'"dummies": [^,\n]+', f'"dummies": {text}', sizing_sizes.DEFAULT.read_text(), count=1)
    path = tmp_path / "sizes.json"
    path.write_text(raw)
    if match is None:
        sizing_sizes.load(path)
        return
    with pytest.raises(sizing_sizes.SizesError, match=match):
        sizing_sizes.load(path)


def test_every_size_has_its_device():
    lengths = {key for key, _ in core.LENGTH_DEVICES}
    widths = {key for key, _, _ in core.WIDTH_DEVICES}
    assert lengths | widths | {"in_fingers"} == set(sizing_sizes.SIZE_KEYS)
    assert not lengths & widths


def test_the_width_table_is_the_cores(tmp_path):
    """Each W of the core's netlist is a share of the width key that the table gives for its
    flavour, with sizes that are all different."""
    sizes = {key: 0.42 + 0.05 * index for index, key in enumerate(sizing_sizes.SIZE_KEYS)}
    sizes["in_fingers"] = 2
    lines = core.subcircuit("core", sizes, "limited")
    found = set()
    for line in lines:
        device = re.search(r"sky130_fd_pr__(\w+) W=([0-9.]+)", line)
        if device:
            model, width = device.group(1), float(device.group(2))
            keys = [key for key, flavour, share in core.WIDTH_DEVICES
                    if flavour == model and abs(sizes[key] * share - width) < 1e-4]
            assert keys, f"no width key of {model} gives W={width}: {line}"
            found.update(keys)
    assert found == {key for key, _, share in core.WIDTH_DEVICES}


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
