"""The schematics' drain and source areas and perimeters against Magic's extraction."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "xschem"))
sys.path.insert(0, str(ROOT))

import make_schematics  # noqa: E402
from sizing import core  # noqa: E402

CELLS = ["lat", "pair_p_row"]
FIELDS = ("ad", "as", "pd", "ps")


def values(line):
    """W and the four junction figures of one device line."""
    found = {key.lower(): float(value) for key, value in re.findall(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)", line, re.I)}
    return found["w"], {key: found[key] for key in FIELDS}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    """The active fingers of each cell as Magic extracts them: W and the four figures."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    if not (ROOT / "build" / "lib" / "mag" / "pair_p_row.mag").is_file():
        pytest.fail("no library cells under build/lib: run `make gds BLOCK=megro` first")
    print("device parasitics: signoff extract of", " ".join(CELLS), flush=True)
    done = subprocess.run(["signoff", "extract", "signoff/megro.toml", *CELLS], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    fingers = {}
    for cell in CELLS:
        text = (ROOT / "build" / "extracted" / f"{cell}.spice").read_text()
        found = []
        for line in text.splitlines():
            if not re.match(r"X\S+ .*sky130_fd_pr__", line):
                continue
            drain, gate, source = [re.sub(r"__.*", "", net) for net in line.split()[1:4]]
            # A dummy has its drain and source on one net and its strips shared with
            # the row's end, so it is not a finger of a device
            if drain != source:
                found.append(values(line))
        assert found, f"no active finger in the extraction of {cell}"
        fingers[cell] = found
    return fingers


def core_line(w):
    return core.mos("m", "d", "g", "s", "b", "nfet_01v8_lvt", w, 0.5)[0]


def schematic_line(w):
    device = make_schematics.fet("M", "nfet_01v8_lvt", "D", "G", "S", w, 0.5)
    return make_schematics.device_lines(device, 0, 0, 1)[0]


@pytest.mark.parametrize("cell", CELLS)
def test_the_core_writes_each_finger_as_magic_extracts_it(extracted, cell):
    for width, figures in extracted[cell]:
        written = values(core_line(width))[1]
        print(cell, width, figures, written)
        for key in FIELDS:
            assert written[key] == pytest.approx(figures[key], abs=1e-3), (cell, width, key)


@pytest.mark.parametrize("cell", CELLS)
def test_the_schematics_write_each_finger_as_magic_extracts_it(extracted, cell):
    for width, figures in extracted[cell]:
        written = values(schematic_line(width))[1]
        for key in FIELDS:
            assert written[key] == pytest.approx(figures[key], abs=1e-3), (cell, width, key)


def test_a_perimeter_without_the_gate_edge_differs(extracted):
    # deliberate test bug: the old perimeter of the half strip alone
    width, figures = extracted["pair_p_row"][0]
    assert abs(core.STRIP_UM - figures["pd"]) > 1e-3
