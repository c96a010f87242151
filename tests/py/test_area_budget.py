"""dtcomp's area budget against its cells and the study's report."""

import json
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "blocks" / "dtcomp_budget.tcl"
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


def run_budget(build, sizes=None):
    """Magic on the budget script with BUILD as its build folder, and SIZES as its sizes file
    where given; the finished process."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    env = dict(os.environ, MEGRO_BUILD=str(build), MEGRO_SCRIPT=str(SCRIPT),
               TCLLIBPATH=str(ROOT / "megro"), MEGRO_SIZES=str(sizes or ""))
    print(f"budget: magic on {SCRIPT.name} into {build}", flush=True)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "megro/run.tcl"], cwd=ROOT, env=env,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"magic on {SCRIPT.name} did not finish in {TIMEOUT_S} s")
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
    build = tmp_path_factory.mktemp("budget")
    done = run_budget(build)
    assert done.returncode == 0, f"the budget script failed:\n{(done.stdout + done.stderr)[-3000:]}"
    parts, totals = parse(done.stdout)
    return {"build": build, "parts": parts, "totals": totals}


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
