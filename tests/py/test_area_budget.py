"""dtcomp's area budget. The faulty-input tests write deliberately faulty sizes and limits files."""

import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from sizing import first_layout, study

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "blocks" / "dtcomp_budget.tcl"
RULES = ROOT / "megro" / "rules.tcl"
SIZES = ROOT / "sizing" / "sizes.json"
DOC = ROOT / "doc" / "study.md"
LIMITS = ROOT / "signoff" / "dtcomp.limits.toml"
TIMEOUT_S = 600
RUN = "A1"

INPUTS = ["input_2x8", "input_1x16", "input_1x8", "input_1x4"]
KINDS = {
    **{name: "drawn" for name in INPUTS},
    "limiters": "drawn", "tail": "half", "latch_inputs": "drawn", "latch": "drawn",
    "o1_resets": "estimate", "latch_resets": "estimate", "clock_n": "estimate",
    "clock_p": "estimate", "output_n": "estimate", "output_p": "estimate",
    **{f"shared_p_{name}": "shared" for name in INPUTS},
    "shared_n": "shared",
}
FLOORPLANS = [f"rings_{name}" for name in INPUTS] + [f"wells_{name}" for name in INPUTS]
NUMBER = r"-?\d+(?:\.\d+)?"
BUDGET_LINE = re.compile(rf"^budget: (\w+) ({NUMBER}) ({NUMBER}) ({NUMBER}) (\w+)$")
TOTAL_LINE = re.compile(rf"^total: (\w+) ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ([\w,]+)$")
RULE_LINE = re.compile(r"^\s*variable \w+\s+([0-9.]+)\s*;#.*\(([\w.]+)\)\s*$")

# the budget's ring width and routing allowance
RING_WIDTH = 0.5
ALLOWANCE = 0.20


def run_budget(build, sizes=None, script=SCRIPT):
    """Magic on the budget SCRIPT with BUILD as its build folder, and SIZES as its sizes file
    where given; the finished process."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    env = dict(os.environ, MEGRO_BUILD=str(build), MEGRO_SCRIPT=str(script),
               TCLLIBPATH=str(ROOT / "megro"), MEGRO_SIZES=str(sizes or ""))
    build.mkdir(parents=True, exist_ok=True)
    print(f"budget: magic on {script} into {build}", flush=True)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "megro/run.tcl"], cwd=ROOT, env=env,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"magic on {script.name} did not finish in {TIMEOUT_S} s")
    (build / "budget.log").write_text(done.stdout + done.stderr)
    print(f"budget: exit {done.returncode}", flush=True)
    return done


def parse(stdout):
    """The parts and floorplans of a run; a line that begins like one but does not parse fails."""
    parts, totals = {}, {}
    for line in stdout.splitlines():
        if line.startswith("budget:"):
            found = BUDGET_LINE.match(line)
            assert found, f"unparsed line: {line!r}"
            name, width, height, area, kind = found.groups()
            assert name not in parts, f"{name} reported twice"
            parts[name] = {"width": float(width), "height": float(height), "area": float(area), "kind": kind}
        elif line.startswith("total:"):
            found = TOTAL_LINE.match(line)
            assert found, f"unparsed line: {line!r}"
            name, summed, routing, total, limit, names = found.groups()
            totals[name] = {"parts": float(summed), "routing": float(routing), "total": float(total),
                            "limit": float(limit), "names": names.split(",")}
    return parts, totals


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    # The budget below was run at round 1's sizes, which the first layout took
    build = tmp_path_factory.mktemp("budget")
    data = json.loads((ROOT / "sizing" / "sizes.json").read_text())
    data["sizes"] = study.with_clock_pair(first_layout.load()["sizes"])
    data["check"] = {}
    data["generated_by"] = "tests/py/test_area_budget.py: the committed file at round 1's sizes"
    sizes = build / "round_one.json"
    sizes.write_text(json.dumps(data, indent=1) + "\n")
    done = run_budget(build, sizes)
    assert done.returncode == 0, f"the budget script failed:\n{(done.stdout + done.stderr)[-3000:]}"
    parts, totals = parse(done.stdout)
    return {"build": build, "parts": parts, "totals": totals, "stdout": done.stdout, "sizes": data["sizes"]}


def section():
    """The rows of every table in the doc's area budget, by the first column's name."""
    text = DOC.read_text()
    found = re.search(r"^## Area budget\n(.*?)(?=^## )", text, re.MULTILINE | re.DOTALL)
    assert found, f"{DOC} has no section '## Area budget' before another '## ' heading"
    tables = []
    header = None
    for line in found.group(1).splitlines():
        if not line.startswith("|"):
            header = None
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            tables.append({"header": header, "rows": {}})
        elif not set("".join(cells)) <= set("-: "):
            name = cells[0].strip("`")
            assert name not in tables[-1]["rows"], f"{name} twice in a table of the area budget"
            tables[-1]["rows"][name] = dict(zip(header, cells))
    return tables


def table(column):
    tables = [t for t in section() if column in t["header"]]
    assert len(tables) == 1, f"the area budget needs exactly one table with a column '{column}'"
    return tables[0]["rows"]


def figure(text):
    found = re.fullmatch(rf"({NUMBER})(?: (over|under))?", text)
    assert found, f"not a figure: {text!r}"
    value = float(found.group(1))
    return -value if found.group(2) == "under" else value


def close(doc, run, places):
    return abs(doc - run) <= 0.5 * 10 ** -places + 1e-9


# the run

def test_every_part_and_floorplan_is_reported(run):
    assert set(run["parts"]) == set(KINDS), f"parts: {sorted(run['parts'])}"
    for name, kind in KINDS.items():
        assert run["parts"][name]["kind"] == kind, f"{name} is {run['parts'][name]['kind']}, not {kind}"
    assert set(run["totals"]) == set(FLOORPLANS), f"floorplans: {sorted(run['totals'])}"


def test_drawn_areas_are_their_manifest_boxes(run):
    for name, part in run["parts"].items():
        if part["kind"] not in ("drawn", "half"):
            continue
        manifest = run["build"] / "mag" / f"{name}.json"
        assert manifest.is_file(), f"no manifest {manifest}"
        data = json.loads(manifest.read_text())
        assert data.get("ring"), f"{name} has no ring in its manifest"
        x0, y0, x1, y1 = data["box"]
        assert part["width"] == pytest.approx(x1 - x0, abs=1e-3), name
        assert part["height"] == pytest.approx(y1 - y0, abs=1e-3), name
        share = 0.5 if part["kind"] == "half" else 1
        assert part["area"] == pytest.approx(share * (x1 - x0) * (y1 - y0), abs=1e-3), name
        print(f"{name}: {x1 - x0:.3f} x {y1 - y0:.3f} um, {part['area']:.2f} um2 ({part['kind']})")


def test_estimated_areas_are_their_boxes(run):
    for name, part in run["parts"].items():
        if part["kind"] in ("estimate", "shared"):
            assert part["area"] == pytest.approx(part["width"] * part["height"], abs=1e-3), name
            assert not (run["build"] / "mag" / f"{name}.json").exists(), f"{name} is an estimate with a cell"


def test_totals_add_up_against_the_area_row(run):
    limit = next(row["max"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "area")
    for name, total in run["totals"].items():
        summed = sum(run["parts"][part]["area"] for part in total["names"])
        assert total["parts"] == pytest.approx(summed, abs=1e-3), name
        assert total["total"] == pytest.approx(total["parts"] + total["routing"], abs=1e-3), name
        assert total["limit"] == limit, name
        print(f"{name}: {total['total']:.1f} um2 against {limit} um2")


# the doc against the run

def test_doc_parts_are_the_runs(run):
    rows = table("area, um2")
    assert set(rows) == set(run["parts"]), f"the doc's parts differ from the run's: {sorted(set(rows) ^ set(run['parts']))}"
    for name, row in rows.items():
        part = run["parts"][name]
        assert row["run"] == RUN, f"{name} names run {row['run']}"
        assert close(float(row["area, um2"]), part["area"], 1), f"{name}: doc {row['area, um2']}, run {part['area']:.4f}"
        width, height = (float(value) for value in row["box with ring, um"].split(" x "))
        assert close(width, part["width"], 2) and close(height, part["height"], 2), \
            f"{name}: doc {row['box with ring, um']}, run {part['width']:.3f} x {part['height']:.3f}"


def test_doc_totals_are_the_runs_and_add_up(run):
    parts = {name: float(row["area, um2"]) for name, row in table("area, um2").items()}
    rows = table("total, um2")
    assert set(rows) == set(run["totals"]), f"the doc's floorplans differ from the run's: {sorted(set(rows) ^ set(run['totals']))}"
    for name, row in rows.items():
        total = run["totals"][name]
        assert row["run"] == RUN, f"{name} names run {row['run']}"
        for column, key in (("parts, um2", "parts"), ("routing, um2", "routing"), ("total, um2", "total")):
            assert close(float(row[column]), total[key], 1), f"{name}: doc {column} {row[column]}, run {total[key]:.4f}"
        assert close(figure(row[f"against {total['limit']:g} um2"]), total["total"] - total["limit"], 1), name

        # The doc's total must follow from its own parts, within their rounding
        share = total["routing"] / total["parts"]
        summed = sum(parts[part] for part in total["names"])
        slack = 0.05 * len(total["names"]) * (1 + share) + 0.05
        assert math.isclose(float(row["total, um2"]), summed * (1 + share), abs_tol=slack), \
            f"{name}: doc total {row['total, um2']}, doc parts give {summed * (1 + share):.2f}"


def test_doc_derived_figures_are_the_runs(run):
    totals = run["totals"]
    text = re.search(r"^## Area budget\n(.*?)(?=^## )", DOC.read_text(), re.MULTILINE | re.DOTALL).group(1)
    best = min(totals, key=lambda name: totals[name]["total"])
    best_rings = min((name for name in totals if name.startswith("rings_")), key=lambda name: totals[name]["total"])
    share = totals[best]["routing"] / totals[best]["parts"]
    limit = totals[best]["limit"]
    for_parts = limit / (1 + share)
    shrink = (totals[best_rings]["total"] - limit) / (1 + share)
    pair = run["parts"][best_rings.removeprefix("rings_")]["area"]
    derived = {
        "allowance": f"{100 * share:.0f} %",
        "parts the row leaves": f"{for_parts:.0f} um2",
        "parts unused": f"{for_parts - totals[best]['parts']:.1f} um2",
        "allowance that meets the row": f"{100 * (limit / totals[best]['parts'] - 1):.1f} %",
        "further shrink of the pair": f"{shrink:.1f} um2",
        "pair's box it would need": f"{pair - shrink:.1f} um2",
    }
    for what, value in derived.items():
        print(f"{what}: {value}")
        assert value in text, f"the area budget does not state the {what}, {value}"


# figures worked out from the rules and the sizes

def rules():
    """megro's design rules by rule name (licon.1, via2.4a and so on), from megro/rules.tcl."""
    found = {}
    for line in RULES.read_text().splitlines():
        match = RULE_LINE.match(line)
        if match:
            found[match.group(2)] = float(match.group(1))
    needed = {"x.1", "licon.1", "licon.5c", "licon.14", "via2.1a", "via2.4", "via2.4a", "met2.2",
              "met3.2", "met3.4", "difftap.2", "difftap.3", "difftap.9", "li.3", "met1.2"}
    assert needed <= set(found), f"{RULES} lacks rules {sorted(needed - set(found))}"
    return found


def n_row(rule):
    """Pitches of a row of n fingers, each measured out from the diffusion edge or from the
    centre of an end strip."""
    via2 = rule["via2.1a"] + 2 * rule["via2.4"]
    gate_bar = rule["licon.14"] + rule["licon.1"] / 2
    source_bus = gate_bar + 2 * (via2 + rule["met2.2"])
    return {
        "strip": rule["licon.1"] + 2 * rule["licon.5c"],
        "bus_end": rule["via2.1a"] / 2 + rule["via2.4a"],
        "bus_top": source_bus + via2 / 2,
        "track_top": source_bus + rule["via2.1a"] / 2 + rule["met3.4"],
    }


def across(row, fingers, length):
    """A row of FINGERS gates of LENGTH from the end of its metal 2 buses to the other."""
    return fingers * (length + row["strip"]) + 2 * row["bus_end"]


def ring_margin(rule):
    """What a p-tap ring adds on each side of what it surrounds."""
    return max(rule["difftap.3"], rule["li.3"], rule["met1.2"]) + RING_WIDTH


def on_grid(value, rule):
    return abs(value / rule["x.1"] - round(value / rule["x.1"])) < 1e-6


def estimate_box(rule, width, length):
    """The box of two n devices as the budget estimates them: each a unit of two fingers where
    half its width is a legal finger, else one finger, a diffusion spacing apart in one ring."""
    row = n_row(rule)
    half = width / 2
    fingers = 2 if half >= rule["difftap.2"] - 1e-9 and on_grid(half, rule) else 1
    margin = ring_margin(rule)
    device = across(row, fingers, length)
    return (2 * device + rule["difftap.3"] + 2 * margin,
            width / fingers + 2 * row["bus_top"] + 2 * margin)


def assert_box(part, width, height, name):
    print(f"{name}: run {part['width']:.3f} x {part['height']:.3f} um, worked out {width:.3f} x {height:.3f} um")
    assert part["width"] == pytest.approx(width, abs=1e-3), f"{name} width"
    assert part["height"] == pytest.approx(height, abs=1e-3), f"{name} height"
    assert part["area"] == pytest.approx(width * height, abs=2e-3), f"{name} area"


def test_latch_inputs_box_from_fingers_and_rules(run):
    rule = rules()
    sizes = run["sizes"]
    row = n_row(rule)

    # ABBA of two units a device, two fingers a unit, and a dummy at each end
    finger = sizes["lin_w"] / 4
    width = across(row, 4 * 2 + 2, sizes["lin_l"]) + 2 * ring_margin(rule)
    height = finger + 2 * row["track_top"] + 2 * ring_margin(rule)
    assert_box(run["parts"]["latch_inputs"], width, height, "latch_inputs")


def test_o1_resets_box_from_fingers_and_rules(run):
    sizes = run["sizes"]
    width, height = estimate_box(rules(), sizes["rst_w"], sizes["rst_l"])
    assert_box(run["parts"]["o1_resets"], width, height, "o1_resets")


def test_shared_n_ring_from_its_members(run):
    rule = rules()
    margin = ring_margin(rule)
    spacing = max(rule["difftap.9"], rule["met3.2"])

    # Pack the members' boxes without their rings, each grown by the spacing
    members = ["latch", "latch_inputs", "o1_resets", "clock_n", "output_n"]
    cores = [(run["parts"][name]["width"] - 2 * margin, run["parts"][name]["height"] - 2 * margin)
             for name in members]
    tall = max(height for _, height in cores)
    packed = sum((width + spacing) * (height + spacing) for width, height in cores)
    inside = math.ceil((packed / (tall + spacing) - spacing) / rule["x.1"] - 1e-9) * rule["x.1"]
    assert_box(run["parts"]["shared_n"], inside + 2 * margin, tall + 2 * margin, "shared_n")


def test_routing_allowance_is_a_fifth_of_the_parts(run):
    total = run["totals"]["wells_input_1x8"]
    assert total["names"] == ["shared_p_input_1x8", "shared_n"]
    parts = run["parts"]["shared_p_input_1x8"]["area"] + run["parts"]["shared_n"]["area"]
    print(f"wells_input_1x8: parts {parts:.4f} um2, routing {total['routing']:.4f} um2")
    assert total["parts"] == pytest.approx(parts, abs=1e-3)
    assert total["routing"] == pytest.approx(ALLOWANCE * parts, abs=1e-3)
    assert total["total"] == pytest.approx((1 + ALLOWANCE) * parts, abs=2e-3)


def test_estimate_off_grid_half_takes_one_finger(tmp_path):
    rule = rules()
    sizes = write_sizes(tmp_path / "sizes.json", "rst_w", 1.005)
    done = run_budget(tmp_path / "build", sizes)
    assert done.returncode == 0, f"the budget script failed:\n{(done.stdout + done.stderr)[-3000:]}"
    width, height = estimate_box(rule, 1.005, json.loads(SIZES.read_text())["sizes"]["rst_l"])
    assert_box(parse(done.stdout)[0]["o1_resets"], width, height, "o1_resets")


# the verdict line

VERDICT = re.compile(rf"^dtcomp_budget: the least total, ({NUMBER}) um2 \((\w+)\), is (within|over) the "
                     rf"specification's ({NUMBER}) um2 by ({NUMBER}) um2$")


def verdict(stdout):
    """The last line of a budget run, parsed; a last line of another form fails."""
    lines = stdout.strip().splitlines()
    found = VERDICT.match(lines[-1]) if lines else None
    assert found, f"the last line is not the verdict: {lines[-1:]}"
    least, name, sense, limit, margin = found.groups()
    return float(least), name, sense, float(limit), float(margin)


def test_the_last_line_gives_the_least_total_against_the_row(run):
    limit = tomllib.loads(LIMITS.read_text())
    area = next(row for row in limit["spec"] if row["name"] == "area")["max"]
    name, total = min(run["totals"].items(), key=lambda item: item[1]["total"])
    least, said, sense, said_limit, margin = verdict(run["stdout"])
    print(f"least {least} ({said}), {sense} {said_limit} by {margin}")
    assert (said, said_limit) == (name, area)
    assert least == pytest.approx(total["total"], abs=0.05)
    assert sense == ("within" if total["total"] <= area else "over")
    assert margin == pytest.approx(abs(area - total["total"]), abs=0.05)


def test_a_total_over_the_row_is_said_and_exits_zero(tmp_path):
    sizes = write_sizes(tmp_path / "sizes.json", "inv_p_w", 20.0)
    print("budget: make budget with inv_p_w 20 um", flush=True)
    done = subprocess.run(["make", "--no-print-directory", "budget", f"BUDGET_BUILD={tmp_path / 'build'}",
                           f"MEGRO_SIZES={sizes}"], cwd=ROOT, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=TIMEOUT_S)
    assert done.returncode == 0, (done.stdout + done.stderr)[-2000:]
    least, _, sense, limit, margin = verdict(done.stdout)
    assert sense == "over" and least > limit and margin == pytest.approx(least - limit, abs=0.1)


# faulty inputs

def write_sizes(path, key, value):
    """A copy of the study's sizes with sizes.KEY set to VALUE, or taken out where VALUE is None."""
    data = json.loads(SIZES.read_text())
    if value is None:
        del data["sizes"][key]
    else:
        data["sizes"][key] = value
    path.write_text(json.dumps(data, indent=1))
    return path


def assert_refused(done, *names):
    """The run failed with an error that names every one of NAMES."""
    assert done.returncode != 0, f"the budget ran on a faulty input:\n{done.stdout[-2000:]}"
    errors = [line for line in done.stderr.splitlines() if line.startswith("megro: ")]
    assert errors, f"no error line:\n{done.stderr[-2000:]}"
    print(errors[0])
    for name in names:
        assert name in errors[0], f"the error does not name {name}"


def test_garbled_sizes_file_is_refused(tmp_path):
    sizes = tmp_path / "sizes.json"
    text = SIZES.read_text()
    sizes.write_text(text[:len(text) // 2])
    assert_refused(run_budget(tmp_path / "build", sizes), str(sizes.resolve()), "JSON")


def test_garbled_size_is_refused(tmp_path):
    sizes = write_sizes(tmp_path / "sizes.json", "lin_w", "six")
    assert_refused(run_budget(tmp_path / "build", sizes), str(sizes.resolve()), "sizes.lin_w", "six")


def test_missing_key_is_refused(tmp_path):
    sizes = write_sizes(tmp_path / "sizes.json", "lin_w", None)
    assert_refused(run_budget(tmp_path / "build", sizes), str(sizes.resolve()), "sizes.lin_w")


# Each value is on the 5 nm grid but makes fingers off it, or is off the grid itself
@pytest.mark.parametrize("key, value", [
    ("tail_x", 7.01), ("lin_w", 6.01), ("xn_w", 1.005), ("rst_l", 0.152), ("in_fingers", 15.5)])
def test_off_grid_finger_is_refused(tmp_path, key, value):
    sizes = write_sizes(tmp_path / "sizes.json", key, value)
    assert_refused(run_budget(tmp_path / "build", sizes), str(sizes.resolve()), f"sizes.{key}")


# The area row taken out whole, or only its max
AREA_CUTS = {
    "row": (r'\[\[spec\]\]\nname = "area"\n(?:.+\n)*\n', ""),
    "max": (r'(name = "area"\n(?:\w+ = .*\n)*?)max = .*\n', r"\1"),
}


@pytest.mark.parametrize("cut", AREA_CUTS)
def test_missing_area_row_is_refused(tmp_path, cut):
    root = tmp_path / "root"
    (root / "blocks").mkdir(parents=True)
    (root / "signoff").mkdir()
    script = root / "blocks" / SCRIPT.name
    shutil.copy(SCRIPT, script)

    # Write the limits beside the script's copy, where it looks for them
    pattern, replacement = AREA_CUTS[cut]
    text, count = re.subn(pattern, replacement, LIMITS.read_text(), count=1)
    assert count == 1, f"no area row found in {LIMITS}"
    limits = root / "signoff" / LIMITS.name
    limits.write_text(text)
    assert_refused(run_budget(tmp_path / "build", script=script), str(limits.resolve()), "area", "max")
