"""sizing.model_bins: the kit's model bins, and megro's copy of them in megro/devices.tcl."""

import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import model_bins  # noqa: E402

PDK_ROOT = os.environ.get("PDK_ROOT", "")

CARD = """.model sky130_fd_pr__nfet_01v8__model.{n} nmos
+ lmin = {lmin}e-06 lmax = {lmax}e-06 wmin = {wmin}e-06
+ wmax = {wmax}e-06
+ level = 54.0
"""


def cards(*bins):
    return "".join(CARD.format(n=n, lmin=b[0], lmax=b[1], wmin=b[2], wmax=b[3]) for n, b in enumerate(bins))


def tcl_bins():
    """megro/devices.tcl's bins table as {device: {set: {key: value}}}."""
    text = (ROOT / "megro/devices.tcl").read_text()
    block = re.search(r"variable bins \{(.*?)\n    \}", text, re.S).group(1)
    table = {}
    for device, body in re.findall(r"^\s*(\w+)\s+\{(.*)\}\s*$", block, re.M):
        table[device] = {name: {key: float(value) for key, value in re.findall(r"(\w+) ([0-9.]+)", inner)}
                         for name, inner in re.findall(r"(\w+) \{([^}]*)\}", body)}
    return table


# parsing

def test_reads_every_card_in_um():
    bins = model_bins.parse_models(cards((0.15, 0.5, 0.42, 1), (0.5, 100, 0.42, 7)),
                                   "sky130_fd_pr__nfet_01v8__model", "case")
    assert bins == [pytest.approx((0.15, 0.5, 0.42, 1)), pytest.approx((0.5, 100, 0.42, 7))]


def test_a_card_without_lmax_fails():
    text = cards((0.15, 0.5, 0.42, 1)).replace("lmax = 0.5e-06 ", "")
    with pytest.raises(model_bins.BinError, match="lmax given 0 times"):
        model_bins.parse_models(text, "sky130_fd_pr__nfet_01v8__model", "case")


def test_a_garbled_number_fails():
    text = cards((0.15, 0.5, 0.42, 1)).replace("wmax = 1e-06", "wmax = 1e-0.6x")
    with pytest.raises(model_bins.BinError):
        model_bins.parse_models(text, "sky130_fd_pr__nfet_01v8__model", "case")


def test_a_file_without_the_model_fails():
    with pytest.raises(model_bins.BinError, match="no .model"):
        model_bins.parse_models(cards((0.15, 0.5, 0.42, 1)), "sky130_fd_pr__pfet_01v8__model", "case")


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        model_bins.corner_bins(tmp_path, "nfet_01v8", "tt")


# limits and holes

@pytest.mark.parametrize("order", [1, -1])
def test_limits_take_the_least_and_greatest_in_either_order(order):
    bins = [(0.15, 0.5, 0.36, 7), (0.5, 20.2, 0.42, 100)][::order]
    assert model_bins.limits(bins) == {"lmin": 0.15, "lmax": 20.2, "wmin": 0.36, "wmax": 100}


def test_no_bins_fails():
    with pytest.raises(model_bins.BinError):
        model_bins.limits([])


def test_a_hole_between_bins_is_found():
    bins = [(0.15, 0.5, 0.42, 1), (0.5, 1, 1, 2), (0.15, 0.5, 1, 2)]
    assert model_bins.holes(bins) == [(0.5, 1, 0.42, 1)]


# corners against each other

KIT_BINS = [(0.15, 0.5, 0.42, 1), (0.5, 100, 0.42, 7)]


def device_cards(model, kind, bins):
    return cards(*bins).replace("sky130_fd_pr__nfet_01v8__model", model).replace(" nmos", f" {kind}")


def small_kit(root, changed=None, delta=0.0):
    """Model files under ROOT with KIT_BINS for every device and corner, except that the last
    device's corner CHANGED has its greatest L moved by DELTA um."""
    library = Path(root, "sky130A/libs.ref/sky130_fd_pr/spice")
    library.mkdir(parents=True)
    combined = []
    for device in model_bins.DEVICES:
        kind = f"{device[0]}mos"
        for corner in model_bins.CORNERS:
            text = device_cards(f"sky130_fd_pr__{device}__model", kind, KIT_BINS)
            if device == model_bins.DEVICES[-1] and corner == changed:
                text = (f"* deliberate test fault: lmax moved by {delta} um\n"
                        + device_cards(f"sky130_fd_pr__{device}__model", kind,
                                       [KIT_BINS[0], (0.5, 100 + delta, 0.42, 7)]))
            (library / f"sky130_fd_pr__{device}__{corner}.pm3.spice").write_text(text)
        combined.append(f"msky130_fd_pr__{device} d g s b {device}_combined l = {{l}} w = {{w}}\n")
        combined.append(device_cards(f"{device}_combined", kind, KIT_BINS))
    path = model_bins.combined_file(root)
    path.parent.mkdir(parents=True)
    path.write_text("".join(combined))
    return root


def test_a_kit_whose_corners_agree_gives_its_limits(tmp_path):
    table = model_bins.kit_limits(small_kit(tmp_path))
    expected = {"lmin": 0.15, "lmax": 100, "wmin": 0.42, "wmax": 7}
    assert table == {device: {"corner": pytest.approx(expected), "combined": pytest.approx(expected)}
                     for device in model_bins.DEVICES}


@pytest.mark.parametrize("corner", model_bins.CORNERS)
@pytest.mark.parametrize("delta", [-0.5, 0.5])
def test_corners_that_differ_in_a_limit_fail(tmp_path, corner, delta):
    with pytest.raises(model_bins.BinError, match=f"{model_bins.DEVICES[-1]}: the corners' model files differ"):
        model_bins.kit_limits(small_kit(tmp_path, corner, delta))


# the kit against megro/devices.tcl

@pytest.fixture(scope="module")
def kit():
    if not Path(PDK_ROOT, "sky130A").is_dir():
        pytest.fail(f"no sky130A under PDK_ROOT={PDK_ROOT!r}")
    return model_bins.kit_limits(PDK_ROOT)


def test_devices_tcl_holds_the_kit_bins(kit):
    assert tcl_bins() == kit


@pytest.mark.parametrize("device", model_bins.DEVICES)
def test_the_kit_bins_leave_no_hole(device):
    assert model_bins.holes(model_bins.combined_bins(PDK_ROOT, device)) == []
    for corner in model_bins.CORNERS:
        assert model_bins.holes(model_bins.corner_bins(PDK_ROOT, device, corner)) == []
