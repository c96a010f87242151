"""dtcomp's box at any sizes."""

import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from sizing import sizes as sizes_file

ROOT = Path(__file__).resolve().parents[1]
PARTS_SCRIPT = ROOT / "blocks" / "dtcomp_parts.tcl"
FIRST_GDS = ROOT / "build" / "gds" / "dtcomp.gds"
CELL = "dtcomp"
TIMEOUT_S = 300

# Parts by their place in megro::blockgeom::draw
AXIS = ("input", "tail", "limiters")
BOTTOM = "latch_inputs"
STACKED = ("reset_n",)

# The O1 resets hang this far under the lowest n device of the inverters, um
RESET_GAP = 0.3
RULES = ("ring_gap", "ring_width", "well_tap")

DRAW_SCRIPT = "megro::block dtcomp -tail limited\nmegro::gds dtcomp\n"

# Area as signoff measures it: every shape of the flattened GDS except the metals' pin and
# label layers, which Magic writes but no mask holds
MEASURE_SCRIPT = """
import sys
import klayout.db as db
path, name = sys.argv[1:]
layout = db.Layout()
layout.read(path)
if not layout.has_cell(name):
    sys.exit(f"{path} has no cell {name}")
cell = layout.cell(name)
scale = db.ICplxTrans(layout.dbu / 0.001)
box = db.Box()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.layer < 0 or (67 <= info.layer <= 72 and info.datatype in (5, 16)):
        continue
    region = db.Region()
    region.insert(cell.begin_shapes_rec(index), scale)
    if not region.is_empty():
        box += region.bbox()
if box.empty():
    sys.exit(f"{path} has no shapes in {name}")
print("box", box.left, box.bottom, box.right, box.top)
"""
BOX_LINE = re.compile(r"^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", re.M)


class BoxError(RuntimeError):
    """A box that cannot be drawn, measured or predicted."""


@dataclasses.dataclass(frozen=True)
class Part:
    kind: str
    device: str
    box: tuple

    @property
    def width(self):
        return self.box[2] - self.box[0]

    @property
    def height(self):
        return self.box[3] - self.box[1]


@dataclasses.dataclass(frozen=True)
class Parts:
    parts: dict
    rules: dict


@dataclasses.dataclass(frozen=True)
class Prediction:
    width: float
    height: float
    area: float
    changes: dict


def committed():
    """The committed sizes, after their check."""
    try:
        return dict(sizes_file.load(sizes_file.DEFAULT)["sizes"])
    except sizes_file.SizesError as error:
        raise BoxError(str(error)) from None


def write_sizes(sizes, file):
    """Write SIZES in the committed file's form to FILE, after the check that megro runs."""
    if not isinstance(sizes, dict):
        raise BoxError(f"sizes must be a mapping of sizes.json's sizes, not a {type(sizes).__name__}")
    try:
        data = sizes_file.read(sizes_file.DEFAULT)
        data["sizes"] = dict(sizes)
        sizes_file.write(data, file)
    except sizes_file.SizesError as error:
        raise BoxError(str(error)) from None


def magic(script, sizes, folder, label):
    """Run megro on SCRIPT (a file, or the text of one) at SIZES in a fresh build folder under
    FOLDER; the build folder."""
    if shutil.which("magic") is None:
        raise BoxError("magic is not on PATH")
    Path(folder).mkdir(parents=True, exist_ok=True)
    build = Path(tempfile.mkdtemp(prefix=f"{label}-", dir=folder))
    write_sizes(sizes, build / "sizes.json")
    if isinstance(script, str):
        (build / "script.tcl").write_text(script)
        script = build / "script.tcl"
    env = dict(os.environ, TCLLIBPATH=str(ROOT / "megro"), MEGRO_SIZES=str(build / "sizes.json"),
               MEGRO_BUILD=str(build), MEGRO_SCRIPT=str(script))
    print(f"box: {label} in {build}", flush=True)
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "megro/run.tcl"], cwd=ROOT, env=env,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BoxError(f"{label}: magic did not finish in {TIMEOUT_S} s; see {build}") from None
    (build / "magic.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        why = [line for line in (done.stdout + done.stderr).splitlines() if line.startswith("megro: ")]
        raise BoxError(f"{label}: {why[0][len('megro: '):] if why else f'magic exited {done.returncode}'}"
                       f"; see {build}/magic.log")
    return build


def measure(gds, cell=CELL):
    """Width and height of CELL in GDS in um, as signoff measures dtcomp.area_um2."""
    python = os.environ.get("PYTHON_EXE") or sys.executable
    if not Path(gds).is_file():
        raise BoxError(f"no GDS {gds}")
    try:
        done = subprocess.run([python, "-c", MEASURE_SCRIPT, str(gds), cell], capture_output=True, text=True,
                              timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BoxError(f"{gds} could not be measured with {python}: {error}") from None
    found = BOX_LINE.search(done.stdout)
    if done.returncode != 0 or not found:
        raise BoxError(f"{gds} could not be measured with {python} (PYTHON_EXE must have the klayout module): "
                       f"{done.stderr.strip()[-300:] or done.stdout.strip()[-300:]}")
    x0, y0, x1, y1 = map(int, found.groups())
    return (x1 - x0) / 1000, (y1 - y0) / 1000


def drawn_box(sizes, folder):
    """Width and height of dtcomp drawn at SIZES, in um."""
    build = magic(DRAW_SCRIPT, sizes, folder, "drawn")
    return measure(build / "gds" / f"{CELL}.gds")


def drawn(sizes, folder):
    """dtcomp.area_um2 of dtcomp drawn at SIZES, in um2."""
    width, height = drawn_box(sizes, folder)
    return width * height


def read_parts(file):
    """The parts and rules that blocks/dtcomp_parts.tcl wrote to FILE."""
    try:
        data = json.loads(Path(file).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BoxError(f"{file} does not read as the parts' JSON: {error}") from None
    return parts_of(data, file)


def parts_of(data, file="the parts"):
    """DATA, as dtcomp_parts.tcl writes it, as Parts; refused where a box or a rule is missing or not numbers."""
    if not isinstance(data, dict) or not isinstance(data.get("parts"), dict) or not data["parts"]:
        raise BoxError(f"{file} holds no parts")
    if not isinstance(data.get("rules"), dict):
        raise BoxError(f"{file} holds no rules")
    rules = {}
    for key in RULES:
        value = data["rules"].get(key)
        if not number(value) or value < 0:
            raise BoxError(f"{file} gives {value!r} for rules.{key}, not a size")
        rules[key] = value
    parts = {}
    for name, entry in data["parts"].items():
        box = entry.get("box") if isinstance(entry, dict) else None
        if not isinstance(box, list) or len(box) != 4 or not all(map(number, box)):
            raise BoxError(f"{file} gives {box!r} for the box of part {name}, not four numbers")
        if not box[2] > box[0] or not box[3] > box[1]:
            raise BoxError(f"{file} gives an empty box {box} for part {name}")
        kind, device = entry.get("kind"), entry.get("device")
        if not isinstance(kind, str) or not isinstance(device, str):
            raise BoxError(f"{file} gives no kind or device for part {name}")
        parts[name] = Part(kind, device, tuple(box))
    return Parts(parts, rules)


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def parts_drawn(sizes, folder):
    """The parts of dtcomp at SIZES, each drawn alone, with the rings' rules."""
    build = magic(PARTS_SCRIPT, sizes, folder, "parts")
    return read_parts(build / "dtcomp_parts.json")


def parts(sizes, folder):
    """{part: (width, height)} of dtcomp's parts at SIZES, in um."""
    return {name: (part.width, part.height) for name, part in parts_drawn(sizes, folder).parts.items()}


def place(name, part):
    """Where megro::blockgeom::draw puts a part: axis, p_row, n_row, stacked, latch or bottom."""
    if part.kind == "pair" and name in AXIS:
        return "axis"
    if part.kind == "pair" and name == BOTTOM:
        return "bottom"
    if part.kind == "xlatch":
        return "latch"
    if part.kind == "device" and name in STACKED:
        return "stacked"
    if part.kind == "device" and part.device.startswith("pfet"):
        return "p_row"
    if part.kind == "device" and part.device.startswith("nfet"):
        return "n_row"
    raise BoxError(f"part {name} ({part.kind} {part.device}) has no place in dtcomp's floorplan")


def column(name):
    """The column of the device row that a part stands in: clock1_n and clock2_p in clock."""
    return re.sub(r"\d*_[np]$", "", name)


def span(parts):
    return max(part.box[3] for part in parts) - min(part.box[1] for part in parts)


def floorplan(found):
    """The block's rows by width and its stacked heights, from the parts' boxes."""
    # Sort the parts by place
    places = {}
    for name, part in found.parts.items():
        places.setdefault(place(name, part), {})[name] = part
    for needed in ("axis", "p_row", "n_row", "latch", "bottom"):
        if needed not in places:
            raise BoxError(f"no part of dtcomp stands in its {needed.replace('_', ' ')}")

    # Take the rows' widths. The limiters count as a row inside the rings although
    # megro::blockgeom::draw sizes the rings without them, because limiters longer than the
    # tail are drawn across the n-tap ring, which no redraw can keep.
    rows = {name: part.width for name, part in {**places["axis"], **places["latch"], **places["bottom"]}.items()}
    columns = {}
    for name, part in {**places["p_row"], **places["n_row"]}.items():
        columns[column(name)] = max(columns.get(column(name), 0), part.width)
    device_row = 2 * sum(columns.values())

    # Stack the heights
    stacked = places.get("stacked", {}).values()
    n_side = span(places["n_row"].values()) + sum(RESET_GAP + part.height for part in stacked)
    heights = {
        "axis": sum(part.height for part in places["axis"].values()),
        "p_row": span(places["p_row"].values()),
        "n_side": max(n_side, *(part.height for part in places["latch"].values())),
        "bottom": sum(part.height for part in places["bottom"].values()),
    }
    return rows, device_row, heights


def margin(rules):
    """Width that the rings and the n-tap ring's well add to the core, both sides."""
    return 2 * (rules["ring_gap"] + rules["ring_width"] + rules["well_tap"])


def estimate(first_box, first, new):
    """The first layout's box FIRST_BOX (width, height) plus the change from the parts FIRST to NEW."""
    if (not isinstance(first_box, (tuple, list)) or len(first_box) != 2
            or not all(number(value) and value > 0 for value in first_box)):
        raise BoxError(f"the first layout's box {first_box!r} is not a width and a height")
    if set(first.parts) != set(new.parts):
        raise BoxError(f"the parts differ: {sorted(set(first.parts) ^ set(new.parts))}")
    if first.rules != new.rules:
        raise BoxError(f"the rings' rules differ: {first.rules} against {new.rules}")
    first_width, first_height = first_box
    _, first_device_row, first_heights = floorplan(first)
    rows, device_row, heights = floorplan(new)

    # Count only the device row's growth, since its lanes hold it near the first width when
    # its devices shrink
    ring = margin(new.rules)
    core = max(first_width - ring + max(0, device_row - first_device_row), *rows.values())
    width = core + ring
    height = first_height + sum(heights[key] - first_heights[key] for key in heights)
    changes = {name: (part.width - first.parts[name].width, part.height - first.parts[name].height)
               for name, part in new.parts.items()}
    return Prediction(width, height, width * height, changes)


def predict(sizes, first_sizes, first_area_box, folder):
    """dtcomp's box at SIZES: the first layout's box FIRST_AREA_BOX (width, height, drawn at
    FIRST_SIZES) plus the change in its parts' boxes."""
    first = parts_drawn(first_sizes, folder)
    new = parts_drawn(sizes, folder)
    return estimate(first_area_box, first, new)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Predict dtcomp's box at the sizes of a sizes file, and draw it.")
    parser.add_argument("sizes", type=Path, help="a sizes file in the form of sizing/sizes.json")
    parser.add_argument("--folder", type=Path, required=True, help="scratch folder for the drawings")
    parser.add_argument("--first-sizes", type=Path, default=sizes_file.DEFAULT, help="the first layout's sizes")
    parser.add_argument("--first-gds", type=Path, default=FIRST_GDS, help="the first layout's GDS")
    parser.add_argument("--drawn", action="store_true", help="also draw the block and compare")
    parser.add_argument("--json", type=Path, help="write the figures to this file")
    options = parser.parse_args(argv)
    try:
        sizes = dict(sizes_file.load(options.sizes)["sizes"])
        first_sizes = dict(sizes_file.load(options.first_sizes)["sizes"])
        first_box = measure(options.first_gds)
        print(f"box: first layout {first_box[0]:.3f} x {first_box[1]:.3f} um = {first_box[0] * first_box[1]:.2f} um2",
              flush=True)
        found = predict(sizes, first_sizes, first_box, options.folder)
        print(f"box: predicted {found.width:.3f} x {found.height:.3f} um = {found.area:.2f} um2", flush=True)
        figures = {"sizes": str(options.sizes), "predicted": dataclasses.asdict(found)}
        if options.drawn:
            width, height = drawn_box(sizes, options.folder)
            error = 100 * (found.area / (width * height) - 1)
            print(f"box: drawn {width:.3f} x {height:.3f} um = {width * height:.2f} um2, "
                  f"prediction {error:+.2f} %", flush=True)
            figures["drawn"] = {"width": width, "height": height, "area": width * height, "error_pct": error}
    except (BoxError, sizes_file.SizesError) as error:
        print(f"box: {error}", file=sys.stderr)
        return 1
    if options.json:
        options.json.write_text(json.dumps(figures, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
