"""dtcomp's predicted box."""

import dataclasses
import json
import math

import pytest

from sizing import box

# Parts of the first layout as dtcomp_parts.tcl draws them, and its box as signoff measures it
FIRST_BOXES = {
    "input": ("pair", "pfet_01v8_lvt", (-0.18, -1.325, 11.99, 15.405)),
    "tail": ("pair", "pfet_01v8_lvt", (-0.18, -1.325, 11.99, 2.2)),
    "limiters": ("pair", "pfet_01v8_lvt", (-0.18, -1.325, 11.99, 2.2)),
    "latch_inputs": ("pair", "nfet_01v8_lvt", (-0.04, -1.28, 8.23, 2.78)),
    "latch": ("xlatch", "", (-2.245, -1.275, 2.245, 4.705)),
    "reset_n": ("device", "nfet_01v8", (-0.04, -1.275, 1.21, 0.94)),
    "reset_p": ("device", "pfet_01v8", (-0.18, -1.32, 0.91, 0.905)),
    "clock_n": ("device", "nfet_01v8", (-0.04, -1.275, 1.21, 0.94)),
    "clock_p": ("device", "pfet_01v8", (-0.18, -1.32, 1.35, 1.485)),
    "output_n": ("device", "nfet_01v8", (-0.04, -1.275, 0.77, 0.86)),
    "output_p": ("device", "pfet_01v8", (-0.18, -1.32, 1.35, 0.905)),
}
RULES = {"ring_gap": 0.27, "ring_width": 0.29, "well_tap": 0.18}
FIRST_BOX = (14.17, 42.185)
FIRST_AREA = 597.76145
CORE = FIRST_BOX[0] - 2 * (0.27 + 0.29 + 0.18)


def parts(**grown):
    """The first layout's parts, each part named in GROWN taller by dh and wider by dw: {name: (dw, dh)}."""
    found = {}
    for name, (kind, device, (x0, y0, x1, y1)) in FIRST_BOXES.items():
        dw, dh = grown.get(name, (0, 0))
        found[name] = box.Part(kind, device, (x0, y0, x1 + dw, y1 + dh))
    return box.Parts(found, dict(RULES))


def data(**changes):
    """The parts' JSON as dtcomp_parts.tcl writes it, with CHANGES to its parts."""
    written = {"block": "dtcomp", "rules": dict(RULES),
               "parts": {name: {"kind": kind, "cell": f"dtcomp_{name}", "device": device, "box": list(corners)}
                         for name, (kind, device, corners) in FIRST_BOXES.items()}}
    for name, entry in changes.items():
        if entry is None:
            del written["parts"][name]
        elif isinstance(entry, dict):
            written["parts"][name].update(entry)
        else:
            written["parts"][name] = entry
    return written


def predicted(**grown):
    return box.estimate(FIRST_BOX, parts(), parts(**grown))


# own sizes

def test_own_sizes_give_the_first_box():
    found = predicted()
    print(f"box: {found.width} x {found.height} = {found.area}")
    assert found.width == pytest.approx(FIRST_BOX[0], abs=1e-9)
    assert found.height == pytest.approx(FIRST_BOX[1], abs=1e-9)
    assert found.area == pytest.approx(FIRST_AREA, abs=1e-6)
    assert all(change == (0, 0) for change in found.changes.values())


# heights

@pytest.mark.parametrize("name", ["input", "tail", "limiters", "latch_inputs", "clock_p", "latch"])
def test_a_taller_part_raises_the_height_by_its_change(name):
    found = predicted(**{name: (0, 0.35)})
    assert found.height == pytest.approx(FIRST_BOX[1] + 0.35, abs=1e-9)
    assert found.width == pytest.approx(FIRST_BOX[0], abs=1e-9)
    assert found.changes[name] == pytest.approx((0, 0.35))


def test_a_p_device_under_the_tallest_leaves_the_height():
    # reset_p stands 0.58 um under clock_p
    assert predicted(reset_p=(0, 0.575)).height == pytest.approx(FIRST_BOX[1], abs=1e-9)
    assert predicted(reset_p=(0, 0.585)).height == pytest.approx(FIRST_BOX[1] + 0.005, abs=1e-9)


def test_the_p_row_takes_its_tallest_in_both_orders():
    taller_reset = predicted(reset_p=(0, 1.0), clock_p=(0, 0.2))
    taller_clock = predicted(reset_p=(0, 0.2), clock_p=(0, 1.0))
    assert taller_reset.height == pytest.approx(FIRST_BOX[1] + 0.42, abs=1e-9)
    assert taller_clock.height == pytest.approx(FIRST_BOX[1] + 1.0, abs=1e-9)


def test_the_n_side_takes_the_taller_of_latch_and_n_devices():
    # The n devices and the O1 resets stack 4.73 um against the latch's 5.98 um
    assert predicted(reset_n=(0, 1.25)).height == pytest.approx(FIRST_BOX[1], abs=1e-9)
    assert predicted(reset_n=(0, 1.255)).height == pytest.approx(FIRST_BOX[1] + 0.005, abs=1e-9)
    assert predicted(clock_n=(0, 1.3)).height == pytest.approx(FIRST_BOX[1] + 0.05, abs=1e-9)
    assert predicted(clock_n=(0, 1.3), latch=(0, 1.0)).height == pytest.approx(FIRST_BOX[1] + 1.0, abs=1e-9)
    assert predicted(clock_n=(0, 2.0), latch=(0, 0.5)).height == pytest.approx(FIRST_BOX[1] + 0.75, abs=1e-9)


def test_a_shorter_latch_gives_way_to_the_n_devices():
    assert predicted(latch=(0, -2.0)).height == pytest.approx(FIRST_BOX[1] - 1.25, abs=1e-9)


# widths

def test_a_row_that_becomes_the_widest_raises_the_width():
    found = predicted(input=(2.7, 0))
    assert found.width == pytest.approx(FIRST_BOX[0] + 2.7 - (CORE - 12.17), abs=1e-9)
    assert predicted(latch_inputs=(CORE - 8.27 + 0.005, 0)).width == pytest.approx(FIRST_BOX[0] + 0.005, abs=1e-9)


def test_a_row_that_stays_narrower_leaves_the_width():
    assert predicted(latch_inputs=(CORE - 8.27, 0)).width == pytest.approx(FIRST_BOX[0], abs=1e-9)
    assert predicted(input=(CORE - 12.17, 0)).width == pytest.approx(FIRST_BOX[0], abs=1e-9)


def test_the_widest_row_wins_in_both_orders():
    wider_input = predicted(input=(3.0, 0), limiters=(2.0, 0))
    wider_limiters = predicted(input=(2.0, 0), limiters=(3.0, 0))
    assert wider_input.width == pytest.approx(12.17 + 3.0 + FIRST_BOX[0] - CORE, abs=1e-9)
    assert wider_limiters.width == pytest.approx(wider_input.width, abs=1e-9)
    assert predicted(input=(3.0, 0), tail=(1.0, 0)).width == pytest.approx(wider_input.width, abs=1e-9)


def test_a_wider_device_widens_both_halves_of_the_row():
    assert predicted(clock_p=(0.3, 0)).width == pytest.approx(FIRST_BOX[0] + 0.6, abs=1e-9)


def test_a_column_takes_its_wider_device_in_both_orders():
    # clock_n is 0.28 um narrower than clock_p
    assert predicted(clock_n=(0.28, 0)).width == pytest.approx(FIRST_BOX[0], abs=1e-9)
    assert predicted(clock_n=(0.285, 0)).width == pytest.approx(FIRST_BOX[0] + 0.01, abs=1e-9)
    assert predicted(clock_n=(0.6, 0), clock_p=(0.1, 0)).width == pytest.approx(FIRST_BOX[0] + 0.64, abs=1e-9)
    assert predicted(clock_n=(0.1, 0), clock_p=(0.6, 0)).width == pytest.approx(FIRST_BOX[0] + 1.2, abs=1e-9)


def test_a_narrower_device_leaves_the_width():
    assert predicted(clock_p=(-0.4, 0), output_p=(-0.2, 0)).width == pytest.approx(FIRST_BOX[0], abs=1e-9)


def test_the_area_is_width_by_height():
    found = predicted(input=(2.7, 1.0), latch=(0, 2.0), clock_p=(0, 0.5))
    assert found.area == pytest.approx(found.width * found.height)


def test_clock_inverters_drawn_apart_share_a_column():
    first = dict(parts().parts)
    for side in "np":
        part = first.pop(f"clock_{side}")
        first[f"clock1_{side}"] = first[f"clock2_{side}"] = part
    grown = dict(first, clock2_p=dataclasses.replace(first["clock2_p"], box=(-0.18, -1.32, 1.65, 1.485)))
    found = box.estimate(FIRST_BOX, box.Parts(first, dict(RULES)), box.Parts(grown, dict(RULES)))
    assert found.width == pytest.approx(FIRST_BOX[0] + 0.6, abs=1e-9)
    assert found.height == pytest.approx(FIRST_BOX[1], abs=1e-9)


# refused inputs

@pytest.mark.parametrize("change", [
    {"tail": {"box": [0, 0, 1]}},
    {"tail": {"box": [0, 0, 1, "2"]}},
    {"tail": {"box": [0, 0, 1, float("nan")]}},
    {"tail": {"box": [0, 0, 0, 2]}},
    {"tail": {"box": None}},
    {"tail": "dtcomp_tail"},
    {"clock_n": {"kind": None}},
    {"clock_n": {"device": 1}},
])
def test_garbled_parts_are_refused(change):
    with pytest.raises(box.BoxError):
        box.parts_of(data(**change))


@pytest.mark.parametrize("change", [
    {"mystery": {"kind": "pair", "cell": "dtcomp_mystery", "device": "pfet_01v8", "box": [0, 0, 1, 1]}},
    {"clock_p": {"device": "res_generic_po"}},
    {"latch": {"kind": "device"}},
])
def test_a_part_with_no_place_in_the_floorplan_is_refused(change):
    written = data()
    for name, entry in change.items():
        written["parts"].setdefault(name, {}).update(entry)
    with pytest.raises(box.BoxError, match="floorplan"):
        box.floorplan(box.parts_of(written))


def test_a_missing_part_is_refused():
    with pytest.raises(box.BoxError, match="input"):
        box.estimate(FIRST_BOX, parts(), box.parts_of(data(input=None)))


@pytest.mark.parametrize("rules", [{}, {"ring_gap": 0.27, "ring_width": 0.29}, dict(RULES, well_tap=-0.18),
                                   dict(RULES, ring_gap="0.27"), None])
def test_garbled_rules_are_refused(rules):
    with pytest.raises(box.BoxError):
        box.parts_of(dict(data(), rules=rules))


def test_no_parts_are_refused():
    with pytest.raises(box.BoxError):
        box.parts_of(dict(data(), parts={}))
    with pytest.raises(box.BoxError):
        box.parts_of([])


def test_a_floorplan_without_n_devices_is_refused():
    found = parts()
    kept = {name: part for name, part in found.parts.items() if name not in ("clock_n", "output_n")}
    with pytest.raises(box.BoxError, match="n row"):
        box.floorplan(box.Parts(kept, found.rules))


def test_a_missing_or_garbled_parts_file_is_refused(tmp_path):
    with pytest.raises(box.BoxError):
        box.read_parts(tmp_path / "dtcomp_parts.json")
    (tmp_path / "dtcomp_parts.json").write_text('{"block": "dtcomp", "parts": {')
    with pytest.raises(box.BoxError):
        box.read_parts(tmp_path / "dtcomp_parts.json")
    (tmp_path / "dtcomp_parts.json").write_text(json.dumps(data()))
    assert set(box.read_parts(tmp_path / "dtcomp_parts.json").parts) == set(FIRST_BOXES)


@pytest.mark.parametrize("first_box", [(14.17,), 597.76, (0, 42.185), (-14.17, 42.185), (math.nan, 42.185),
                                       ("14.17", 42.185)])
def test_a_garbled_first_box_is_refused(first_box):
    with pytest.raises(box.BoxError):
        box.estimate(first_box, parts(), parts())


def test_other_rules_are_refused():
    with pytest.raises(box.BoxError, match="rules"):
        box.estimate(FIRST_BOX, parts(), box.Parts(parts().parts, dict(RULES, ring_width=0.5)))


@pytest.mark.parametrize("key, value", [("in_l", 0.3), ("tail_x", 7.02), ("xn_w", 1.005), ("rst_w", 0.4)])
def test_a_size_megro_refuses_names_its_key(tmp_path, key, value):
    sizes = dict(box.committed(), **{key: value})
    with pytest.raises(box.BoxError, match=f"sizes.{key}"):
        box.write_sizes(sizes, tmp_path / "sizes.json")
    assert not (tmp_path / "sizes.json").exists()


def test_missing_or_unknown_sizes_are_refused(tmp_path):
    sizes = box.committed()
    with pytest.raises(box.BoxError, match="sizes.lin_w"):
        box.write_sizes({key: value for key, value in sizes.items() if key != "lin_w"}, tmp_path / "sizes.json")
    with pytest.raises(box.BoxError, match="sizes.clk_w"):
        box.write_sizes(dict(sizes, clk_w=1.0), tmp_path / "sizes.json")
    with pytest.raises(box.BoxError):
        box.write_sizes([7.04], tmp_path / "sizes.json")


def test_a_missing_or_garbled_gds_is_refused(tmp_path):
    with pytest.raises(box.BoxError):
        box.measure(tmp_path / "dtcomp.gds")
    (tmp_path / "dtcomp.gds").write_bytes(b"not a layout")
    with pytest.raises(box.BoxError):
        box.measure(tmp_path / "dtcomp.gds")


# drawn by megro

def test_drawn_at_the_committed_sizes_is_the_built_layout(tmp_path):
    if not box.FIRST_GDS.is_file():
        pytest.fail(f"no {box.FIRST_GDS}: make gds BLOCK=dtcomp writes it")
    width, height = box.measure(box.FIRST_GDS)
    area = box.drawn(box.committed(), tmp_path)
    print(f"box: drawn {area:.5f} um2, built {width * height:.5f} um2")
    assert area == pytest.approx(width * height, abs=1e-6)


def test_parts_at_the_committed_sizes_predict_their_own_box(tmp_path):
    sizes = box.committed()
    found = box.parts(sizes, tmp_path)
    assert found and all(width > 0 and height > 0 for width, height in found.values())
    prediction = box.predict(sizes, sizes, FIRST_BOX, tmp_path)
    assert prediction.area == pytest.approx(FIRST_BOX[0] * FIRST_BOX[1], abs=1e-6)


def test_a_size_refused_in_magic_raises_its_message(tmp_path):
    # The p fingers of this latch lie beyond the reach of its own n-tap (LU.3)
    with pytest.raises(box.BoxError, match="dtcomp_latch.*LU.3"):
        box.drawn(dict(box.committed(), xp_w=28.0), tmp_path)
