"""Pelgrom's law on the pair cells."""

import hashlib
import json
import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import sizes as sizing_sizes  # noqa: E402

REPORT = ROOT / "build" / "signoff" / "megro" / "report.json"
DECK = "benches/pair.sp"
SAMPLES = 40

# A 40-sample sigma spreads by 11 %, so the ratio of two such estimates by 0.16 in its log:
# this band holds about 97 % of seed sets when the law holds and leaves out a factor of 2.
LOW, HIGH = 0.7, 1.4

MANIFESTS = ROOT / "build" / "lib" / "mag"
ROWS = {"pair_n": "pair_n_sigma", "pair_p": "pair_p_sigma"}


def pair_size(cell, folder=MANIFESTS):
    """Device, finger W, L and fingers of one device, from the cell's manifest."""
    path = Path(folder) / f"{cell}.json"
    if not path.is_file():
        raise ReportError(f"no manifest {path}: run `make gds BLOCK=megro` first")
    device = json.loads(path.read_text())["devices"]["A"]
    return {"dev": device["model"], "w": float(device["w"]), "l": float(device["l"]),
            "fingers": int(device["fingers"])}


class ReportError(RuntimeError):
    """A sign-off report that does not give the figure asked for."""


# The comparison

def pelgrom_sigma_mv(avt_mv_um, w_um, l_um):
    for name, value in (("Avt", avt_mv_um), ("W", w_um), ("L", l_um)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} must be a positive number, got {value!r}")
    return avt_mv_um / math.sqrt(w_um * l_um)


def pelgrom_ratio(measured_mv, predicted_mv, low=LOW, high=HIGH):
    """measured / predicted, which must lie in low .. high."""
    for name, value in (("measured", measured_mv), ("predicted", predicted_mv)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} sigma must be a positive number, got {value!r}")
    ratio = measured_mv / predicted_mv
    if not low <= ratio <= high:
        raise AssertionError(f"sigma {measured_mv:.4g} mV against Pelgrom's {predicted_mv:.4g} mV:"
                             f" ratio {ratio:.3f} outside {low} .. {high}")
    return ratio


# The report

def file_sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def report_sigma(path, row, deck=None, samples=SAMPLES):
    """The row's figure in a signoff report.json: the layout's if there is one, else the
    schematic's. The row's text must say 'sigma of <samples> samples'; if `deck`, the
    report's inputs must hold that deck with its present contents."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report at {path}: run `signoff run signoff/megro.toml` first")
    try:
        report = json.loads(path.read_text())
    except ValueError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    figures = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(figures, dict):
        raise ReportError(f"{path} has no figures")
    keys = [f"spec.{row}", f"spec.{row}.extracted", f"spec.{row}.layout", f"spec.{row}.schematic"]
    found = [key for key in keys if key in figures]
    if not found:
        near = sorted(key for key in figures if row in key)
        raise ReportError(f"{path} has no figure for row {row} (near: {near})")
    value = figures[found[0]]
    if isinstance(value, dict):
        value = value.get("value")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {found[0]} = {value!r} is not a number")
    checks = report.get("checks")
    texts = list(row_texts(checks.get("spec") if isinstance(checks, dict) else None, row))
    counts = {int(n) for text in texts for n in re.findall(r"sigma of (\d+) samples", text)}
    if counts != {samples}:
        raise ReportError(f"{path}: row {row} is not a sigma of {samples} samples"
                          f" (found {sorted(counts) or 'no count'})")
    if deck is not None:
        inputs = report.get("inputs")
        if not isinstance(inputs, dict) or deck not in inputs:
            raise ReportError(f"{path} does not list {deck} among its inputs")
        if inputs[deck] != file_sha256(ROOT / deck):
            raise ReportError(f"{path} was made from another {deck}: run signoff again")
    return float(value), found[0]


def row_texts(node, row):
    """The texts under a check that speak of the row: an item of that name (or NAME/...)
    gives its text, and a note names the row in its text."""
    if isinstance(node, str):
        if re.search(r"\b" + re.escape(row) + r"\b", node):
            yield node
    elif isinstance(node, dict):
        name = node.get("name")
        if isinstance(name, str) and (name == row or name.startswith(row + "/")):
            if isinstance(node.get("text"), str):
                yield node["text"]
        for key, value in node.items():
            if key not in ("figures", "name", "text"):
                yield from row_texts(value, row)
    elif isinstance(node, list):
        for value in node:
            yield from row_texts(value, row)


# Avt of the study

def study_avt(dev, l):
    """The study's committed Avt of DEV at L, from 40 samples of a 2 um single-finger pair."""
    avts = sizing_sizes.result(sizing_sizes.load())["devices"]["avt"]
    try:
        return avts[dev][f"{l:g}"]["avt_mv_um"]
    except KeyError:
        pytest.fail(f"{sizing_sizes.path()} holds no Avt of {dev} at L = {l:g} um")


@pytest.mark.parametrize("cell", sorted(ROWS))
def test_pair_sigma_follows_pelgrom(cell):
    pair = pair_size(cell)
    measured, key = report_sigma(REPORT, ROWS[cell], deck=DECK)
    avt_mv_um = study_avt(pair["dev"], pair["l"])
    w_device = pair["fingers"] * pair["w"]
    predicted = pelgrom_sigma_mv(avt_mv_um, w_device, pair["l"])
    ratio = pelgrom_ratio(measured, predicted)
    print(f"{cell}: {key} = {measured:.4g} mV, Avt {avt_mv_um:.4g} mV um"
          f" / sqrt({w_device:g} x {pair['l']:g}) = {predicted:.4g} mV, ratio {ratio:.3f}")


# Unit tests of the comparison and of the report reader

@pytest.mark.parametrize("measured,predicted,inside", [
    (1.399, 1.0, True), (1.401, 1.0, False),     # measured above predicted, at the top edge
    (0.701, 1.0, True), (0.699, 1.0, False),     # measured below predicted, at the bottom edge
    (1.0, 1.0 / 0.701, True), (1.0, 1.0 / 0.699, False),
    (1.0, 1.0 / 1.399, True), (1.0, 1.0 / 1.401, False),
])
def test_ratio_band_edges(measured, predicted, inside):
    if inside:
        assert LOW <= pelgrom_ratio(measured, predicted) <= HIGH
    else:
        with pytest.raises(AssertionError, match="outside"):
            pelgrom_ratio(measured, predicted)


@pytest.mark.parametrize("a,b,inside", [(2.6, 2.0, True), (3.0, 2.0, False), (4.0, 2.0, False)])
def test_ratio_in_both_orders(a, b, inside):
    # 1.3 and 1/1.3 both pass; 1.5 and 1/1.5, 2 and 1/2 both fail.
    for measured, predicted in ((a, b), (b, a)):
        if inside:
            pelgrom_ratio(measured, predicted)
        else:
            with pytest.raises(AssertionError):
                pelgrom_ratio(measured, predicted)


@pytest.mark.parametrize("measured,predicted", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0),
                                                (float("nan"), 1.0), (1.0, None), ("2.0", 1.0)])
def test_ratio_refuses_bad_sigmas(measured, predicted):
    with pytest.raises(ValueError):
        pelgrom_ratio(measured, predicted)


def test_pair_size_from_a_manifest(tmp_path):
    (tmp_path / "p.json").write_text(json.dumps({"devices": {"A": {"model": "pfet_01v8_lvt", "w": 7.04,
                                                                    "l": 0.35, "fingers": 16}}}))
    assert pair_size("p", tmp_path) == {"dev": "pfet_01v8_lvt", "w": 7.04, "l": 0.35, "fingers": 16}
    with pytest.raises(ReportError, match="no manifest"):
        pair_size("missing", tmp_path)


def test_pelgrom_sigma_of_a_device():
    assert pelgrom_sigma_mv(8.0, 16.0, 0.5) == pytest.approx(8.0 / math.sqrt(8.0))
    with pytest.raises(ValueError):
        pelgrom_sigma_mv(8.0, 0.0, 0.5)


def write_report(tmp_path, figures, note="stretch row pair_n_sigma, measured: 2.7 mV (no limit)"
                 " at tt, sigma of 40 samples", inputs=None):
    report = {"name": "megro", "figures": figures, "inputs": inputs or {},
              "checks": {"spec": {"status": "pass", "items": [], "notes": [note]}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    return path


def test_reader_takes_the_layout_figure_before_the_schematic(tmp_path):
    path = write_report(tmp_path, {"spec.pair_n_sigma.schematic": 9.0, "spec.pair_n_sigma": 2.7})
    assert report_sigma(path, "pair_n_sigma") == (2.7, "spec.pair_n_sigma")


def test_reader_takes_the_schematic_figure_alone(tmp_path):
    path = write_report(tmp_path, {"spec.pair_n_sigma.schematic": 2.7})
    assert report_sigma(path, "pair_n_sigma") == (2.7, "spec.pair_n_sigma.schematic")


def test_reader_without_a_report_fails(tmp_path):
    with pytest.raises(ReportError, match="no report"):
        report_sigma(tmp_path / "report.json", "pair_n_sigma")


def test_reader_without_the_figure_fails(tmp_path):
    path = write_report(tmp_path, {"spec.pair_p_sigma.schematic": 2.7})
    with pytest.raises(ReportError, match="no figure for row pair_n_sigma"):
        report_sigma(path, "pair_n_sigma")


@pytest.mark.parametrize("value", ["2.7", None, float("nan"), True, {"recorded": False}])
def test_reader_with_a_garbled_figure_fails(tmp_path, value):
    path = write_report(tmp_path, {"spec.pair_n_sigma": value})
    with pytest.raises(ReportError, match="not a number"):
        report_sigma(path, "pair_n_sigma")


def test_reader_reads_the_count_of_a_binding_row_item(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"figures": {"spec.pair_n_sigma": 2.7}, "checks": {"spec": {
        "items": [{"name": "pair_n_sigma", "status": "pass",
                   "text": "2.7 mV (at most 3) at tt, sigma of 40 samples"},
                  {"name": "pair_n_sigma_wide", "status": "pass",
                   "text": "2.7 mV (at most 3) at tt, sigma of 3 samples"}]}}}))
    assert report_sigma(path, "pair_n_sigma")[0] == 2.7


def test_reader_with_garbled_json_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"figures": {"spec.pair_n_sigma": 2.7')
    with pytest.raises(ReportError, match="not JSON"):
        report_sigma(path, "pair_n_sigma")


@pytest.mark.parametrize("note", ["stretch row pair_n_sigma: 2.7 mV at tt, sigma of 3 samples",
                                  "stretch row pair_n_sigma: 2.7 mV at tt"])
def test_reader_with_another_sample_count_fails(tmp_path, note):
    path = write_report(tmp_path, {"spec.pair_n_sigma": 2.7}, note=note)
    with pytest.raises(ReportError, match="sigma of 40 samples"):
        report_sigma(path, "pair_n_sigma")


def test_reader_with_another_deck_fails(tmp_path):
    figures = {"spec.pair_n_sigma": 2.7}
    path = write_report(tmp_path, figures, inputs={DECK: "0" * 64})
    with pytest.raises(ReportError, match="another"):
        report_sigma(path, "pair_n_sigma", deck=DECK)
    path = write_report(tmp_path, figures, inputs={})
    with pytest.raises(ReportError, match="does not list"):
        report_sigma(path, "pair_n_sigma", deck=DECK)
    path = write_report(tmp_path, figures, inputs={DECK: file_sha256(ROOT / DECK)})
    assert report_sigma(path, "pair_n_sigma", deck=DECK)[0] == 2.7
