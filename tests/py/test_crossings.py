"""The extracted block at the crossings"""

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from sizing import crossings, spice  # noqa: E402
from sizing.crossings import CrossingError  # noqa: E402

PERIOD_NS = 10.0
EDGE_NS = 5.01
VDD = 1.08


def tran_log(delays=(3.0,) * 9, decided=None, conv=(2.0,) * 9, garble=None, drop=None):
    """A tran log as ngspice writes it, a period at a time. A delay of None logs a crossing
    that was never found; DECIDED gives each period's sampled output difference, its sign
    with Vid's; GARBLE replaces a value and DROP leaves out a line."""
    decided = decided or [1.0] * 9
    lines = []
    for index in range(9):
        sign = 1 if index % 2 == 0 else -1
        edge = (EDGE_NS + index * PERIOD_NS) * 1e-9
        lines += [f"decided_lim         =  {decided[index] * sign:e}",
                  f"decided_conv        =  {1.0 * sign:e}",
                  f"edge                =  {edge:e}"]
        for name, delay in (("crossed_lim", delays[index]), ("crossed_conv", conv[index])):
            if delay is None:
                lines += [f"Error: measure  {name}  when(WHEN) : out of interval",
                          f" meas tran {name} when apart=5.4e-01 rise=1 from={edge:e} failed!"]
            else:
                lines.append(f"{name:<20}=  {edge + delay * 1e-9:e}")
    text = "\n".join(line for line in lines if line != drop)
    if garble:
        text = text.replace(*garble, 1)
    return text + "\n"


# Periods

def test_every_period_in_time():
    periods = crossings.read_periods(tran_log(delays=(3.0, 3.2) * 4 + (3.1,)), VDD)
    assert all(period["lim"]["in_time"] and period["conv"]["in_time"] for period in periods)
    assert [period["lim"]["delay_ns"] for period in periods][:3] == [3.0, 3.2, 3.0]
    assert crossings.summary(periods, "lim") == {"in_time": 9, "carried": 0, "never": 0, "least_ns": 3.0, "greatest_ns": 3.2}


def test_a_period_just_short_of_half_the_supply_is_late():
    decided = [VDD / 2 - 0.001] + [VDD / 2 + 0.001] * 8
    periods = crossings.read_periods(tran_log(decided=decided), VDD)
    assert [period["lim"]["in_time"] for period in periods] == [False] + [True] * 8


def test_a_wrong_decision_is_late():
    periods = crossings.read_periods(tran_log(decided=[-1.0] + [1.0] * 8), VDD)
    assert not periods[0]["lim"]["in_time"]


def test_a_crossing_never_found_has_no_delay():
    periods = crossings.read_periods(tran_log(delays=(None,) + (6.1,) * 8, decided=[0.01] * 9), VDD)
    assert periods[0]["lim"]["delay_ns"] is None
    assert crossings.summary(periods, "lim") == {"in_time": 0, "carried": 0, "never": 1, "least_ns": 6.1, "greatest_ns": 6.1}


@pytest.mark.parametrize("delays", [(6.5, 6.1) * 4 + (6.3,), (6.1, 6.5) * 4 + (6.3,)])
def test_least_and_greatest_in_either_order(delays):
    periods = crossings.read_periods(tran_log(delays=delays, decided=[0.01] * 9), VDD)
    found = crossings.summary(periods, "lim")
    assert (found["least_ns"], found["greatest_ns"]) == (6.1, 6.5)


@pytest.mark.parametrize("delay, carried", [(crossings.CARRIED_NS - 0.001, True), (crossings.CARRIED_NS + 0.001, False)])
def test_a_decision_still_standing_at_the_edge_is_carried_over(delay, carried):
    periods = crossings.read_periods(tran_log(delays=(delay,) + (5.4,) * 8, decided=[0.01] * 9), VDD)
    found = crossings.summary(periods, "lim")
    assert found["carried"] == int(carried)
    assert found["least_ns"] == (5.4 if carried else round(delay, 4))
    assert ("carried over" in crossings.delays(found)) == carried


def test_no_crossing_at_all():
    periods = crossings.read_periods(tran_log(delays=(None,) * 9, decided=[0.0] * 9), VDD)
    assert crossings.summary(periods, "lim") == {"in_time": 0, "carried": 0, "never": 9, "least_ns": None, "greatest_ns": None}
    assert crossings.delays(crossings.summary(periods, "lim")) == "no decision"


def test_a_missing_period_fails():
    with pytest.raises(CrossingError, match="edge logged 8 times"):
        crossings.read_periods(tran_log(drop=f"edge                =  {EDGE_NS * 1e-9:e}"), VDD)


def test_a_garbled_value_fails():
    with pytest.raises(CrossingError, match="not a number"):
        crossings.read_periods(tran_log(garble=("=  5.010000e-09", "=  5.01e-0x")), VDD)


def test_a_decision_before_the_edge_fails():
    with pytest.raises(CrossingError, match="after its edge"):
        crossings.read_periods(tran_log(delays=(-0.1,) + (3.0,) * 8), VDD)


def test_an_empty_log_fails():
    with pytest.raises(CrossingError, match="logged 0 times"):
        crossings.read_periods("", VDD)


def test_figures_where_printed():
    text = tran_log() + "energy_fj = 296.8\nenergy_conv_fj = 326.5\nsaving_pct = 9.1\n"
    assert crossings.read_figures(text) == {"energy_fj": 296.8, "energy_conv_fj": 326.5, "saving_pct": 9.1}
    assert crossings.read_figures(tran_log()) == {}
    with pytest.raises(CrossingError):
        crossings.read_figures(tran_log() + "saving_pct = nine\n")


# The bench's verdict

def fake_run(tmp_path, monkeypatch, log):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.log").write_text(log)
    monkeypatch.setattr(crossings, "RUNS", tmp_path / "runs")
    monkeypatch.setattr(crossings, "simulate", lambda name, vid, out: (folder, tmp_path / ".spiceinit"))


def test_figures_and_a_count_of_wrong_periods_both_printed_fail(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, tran_log() + "delay_ns = 3.0\n2 wrong or undecided periods, no figure printed\n")
    with pytest.raises(CrossingError, match="both"):
        crossings.point("tt_hot_1v32", 1.0)


def test_neither_printed_fails(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, tran_log())
    with pytest.raises(CrossingError, match="neither"):
        crossings.point("tt_hot_1v32", 1.0)


def test_figures_printed_over_a_late_period_fail(tmp_path, monkeypatch):
    log = tran_log(decided=[0.1] + [1.0] * 8) + "delay_ns = 3.0\n"
    fake_run(tmp_path, monkeypatch, log)
    with pytest.raises(CrossingError, match="a period was late"):
        crossings.point("tt_hot_1v32", 1.0)


def test_a_printed_delay_unlike_the_slowest_period_fails(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, tran_log() + "delay_ns = 6.0\n")
    with pytest.raises(CrossingError, match="slowest period"):
        crossings.point("tt_hot_1v32", 1.0)


@pytest.mark.parametrize("slowest, agrees", [(3.0029, True), (3.0031, False)])
def test_the_printed_delay_just_either_side_of_its_tolerance(tmp_path, monkeypatch, slowest, agrees):
    fake_run(tmp_path, monkeypatch, tran_log(delays=(slowest,) + (2.9,) * 8) + "delay_ns = 3.0\n")
    if agrees:
        assert crossings.point("tt_hot_1v32", 1.0)[2]["dtcomp"]["greatest_ns"] == slowest
    else:
        with pytest.raises(CrossingError, match="slowest period"):
            crossings.point("tt_hot_1v32", 1.0)


def test_a_decided_run_is_read_without_a_rerun(tmp_path, monkeypatch):
    fake_run(tmp_path, monkeypatch, tran_log() + "delay_ns = 3.0\nenergy_fj = 400\n")
    name, vid, found, _, _ = crossings.point("tt_hot_1v32", 1.0)
    assert found["bench_decided"] and found["dtcomp"]["in_time"] == 9 and found["energy_fj"] == 400


# Cases

def test_twelve_crossings_and_the_two_corners_among_them():
    assert len(crossings.CASES) == 12
    assert crossings.CASES["ss_hot_1v08"] == spice.CORNERS["ss"]
    assert crossings.CASES["ff_cold_1v32"] == spice.CORNERS["ff"]
    assert crossings.CASES[crossings.LATE_CASE] == ("tt", 1.08, -40.0)
    with pytest.raises(CrossingError):
        crossings.conditions("nokit_cold_1v08")


# Floor and headroom

def test_floor_and_headroom_by_hand():
    found = crossings.floor({"limiter": 0.403, "latch_input": 0.527, "input": 0.441}, 1.08)
    assert found == {"floor_v": 1.1935, "floor_margin_v": -0.1135, "headroom_v": 0.039}


@pytest.mark.parametrize("vdd, sign", [(1.1925, -1), (1.1945, 1)])
def test_floor_margin_either_side(vdd, sign):
    found = crossings.floor({"limiter": 0.403, "latch_input": 0.527, "input": 0.441}, vdd)
    assert found["floor_margin_v"] * sign > 0


@pytest.mark.parametrize("value, good", [(1.799, True), (1.801, False), (0.001, True), (-0.001, False)])
def test_a_threshold_just_inside_or_outside_the_sweep(monkeypatch, value, good):
    devices = {"limiter": ("pfet_01v8_lvt", 0.875, 0.35), "latch_input": ("nfet_01v8_lvt", 1.5, 0.5),
               "input": ("pfet_01v8_lvt", 14.08, 0.35)}
    log = f"vth_limiter = {value}\nvth_latch_input = 0.527\nvth_input = 0.441\n"
    monkeypatch.setattr(crossings.spice, "run", lambda folder, deck: log)
    if good:
        assert crossings.thresholds("tt_cold_1v08", devices)[1]["vth_v"]["limiter"] == round(value, 4)
    else:
        with pytest.raises(CrossingError, match="outside"):
            crossings.thresholds("tt_cold_1v08", devices)


def test_a_threshold_never_printed_fails(monkeypatch):
    monkeypatch.setattr(crossings.spice, "run", lambda folder, deck: "done = 1\n")
    with pytest.raises(spice.SpiceError, match="vth_limiter"):
        crossings.thresholds("tt_cold_1v08", {"limiter": ("pfet_01v8_lvt", 0.875, 0.35)})


def test_thresholds_agree_with_the_study_at_tt():
    """A second simulation: the crossings' deck at the study's W = 2 um reads the thresholds that
    sizing/sizes.json records at tt."""
    recorded = json.loads((ROOT / "sizing" / "sizes.json").read_text())["check"]
    devices = {"limiter": ("pfet_01v8_lvt", 2.0, 0.35), "latch_input": ("nfet_01v8_lvt", 2.0, 0.5)}
    deck = crossings.threshold_deck("tt", 1.2, 27.0, devices)
    log = spice.run(spice.RUNS / "tests" / "crossings_thresholds", deck)
    for role, key in (("limiter", "vth_pfet_01v8_lvt_l0.35_tt_v"), ("latch_input", "vth_nfet_01v8_lvt_l0.5_tt_v")):
        assert abs(spice.figure(log, f"vth_{role}") - recorded[key]["value"]) <= recorded[key]["tolerance"]


# Edits of the extracted netlists

def netlist(counts=None, extra=""):
    """Both blocks with the devices that each change looks for, COUNTS of them in dtcomp."""
    counts = {"inverter": 14, "limiter": 16, "m5": 16, "input": 16, "latch_input": 8, **(counts or {})}
    shapes = {
        "inverter": "X{k} clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.5 l=0.15",
        "limiter": "X{k} xtail_t o1p VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.2 as=0.12 ps=1.2 w=0.875 l=0.35",
        "m5": "X{k} cs clkb xtail_t VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12 pd=1.2 as=0.12 ps=1.2 w=0.875 l=0.35",
        "input": "X{k} o1p INP cs VDD sky130_fd_pr__pfet_01v8_lvt ad=2.04 pd=14.37 as=2.04 ps=14.37 w=14.08 l=0.35",
        "latch_input": "X{k} xlat_sp o1m VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.22 pd=1.8 as=0.22 ps=1.8 w=1.5 l=0.5",
    }
    lines, k = [], 0
    for block in ("dtcomp", "dtcomp_conv"):
        lines.append(f".subckt {block} VDD VSS CLK INP INN OUTP OUTN")
        for kind, shape in shapes.items():
            if block == "dtcomp_conv" and kind == "limiter":
                continue
            for _ in range(counts[kind] if block == "dtcomp" else 2):
                lines.append(shape.format(k=k))
                k += 1
        lines += ["Cw0 o1p VSS 1e-15", ".ends " + block]
    return extra + "\n".join(lines) + "\n"


def line_of(text, block, start):
    inside = False
    for line in text.split("\n"):
        if line.startswith(".subckt "):
            inside = line.split()[1] == block
        elif inside and line.startswith(start):
            return line
    raise AssertionError(f"no {start} in {block}")


def test_inverters_move_to_lvt_in_both_blocks():
    text = crossings.edit_netlist(netlist(), ("inverters_lvt",))
    assert "sky130_fd_pr__nfet_01v8_lvt" in line_of(text, "dtcomp", "X0 ")
    assert "sky130_fd_pr__nfet_01v8_lvt" in line_of(text, "dtcomp_conv", "X70 ")


def test_a_regular_pmos_moves_to_the_least_lvt_length():
    parts = crossings.instance("X1 OUTP lp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.06 pd=0.71 as=0.12 ps=1.42 w=0.42 l=0.15")
    assert crossings.on_lvt(parts) == ("X1 OUTP lp VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.06 pd=0.71 as=0.12 "
                                       "ps=1.42 w=0.42 l=0.35")


def test_the_input_pair_in_five_fingers_keeps_its_width():
    text = crossings.edit_netlist(netlist(), ("input_fingers_5",))
    parts = crossings.instance(line_of(text, "dtcomp", "X46 "))
    values = parts[6]
    assert (float(values["w"]), values["m"], float(values["ad"])) == (2.816, "5", 0.408)


def test_the_tail_grows_in_both_blocks():
    text = crossings.edit_netlist(netlist(), ("tail_1.5x",))
    assert crossings.instance(line_of(text, "dtcomp", "X14 "))[6]["w"] == "1.3125"
    assert crossings.instance(line_of(text, "dtcomp", "X30 "))[6]["w"] == "1.3125"


def test_a_change_that_finds_one_device_too_few_fails():
    with pytest.raises(CrossingError, match="15 devices of dtcomp changed, not 16"):
        crossings.edit_netlist(netlist({"limiter": 15}), ("limiters_1.5x",))


def test_a_change_that_finds_one_device_too_many_fails():
    with pytest.raises(CrossingError, match="9 devices of dtcomp changed, not 8"):
        crossings.edit_netlist(netlist({"latch_input": 9}), ("latch_input_fingers_3",))


def test_an_unknown_change_fails():
    with pytest.raises(CrossingError, match="not a change"):
        crossings.edit_netlist(netlist(), ("nokit_flavour",))


def test_devices_outside_the_blocks_stay():
    extra = "X99 a CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n"
    text = crossings.edit_netlist(netlist(extra=extra), ("inverters_lvt",))
    assert text.startswith(extra)


def test_a_garbled_parameter_fails():
    with pytest.raises(CrossingError, match="without a value"):
        crossings.instance("X1 a b c d sky130_fd_pr__nfet_01v8 w=0.5 l")


# A1's generator

def test_the_generator_holds_each_inverter_line_once():
    text = crossings.lvt_generator((ROOT / "megro" / "block.tcl").read_text())
    assert text.count("pfet_01v8_lvt $clk1_p_w 0.35") == 1
    assert text.count("output_p pfet_01v8_lvt $inv_p_w 0.35") == 1


def test_a_generator_without_the_lines_fails():
    with pytest.raises(CrossingError, match="once"):
        crossings.lvt_generator("proc megro::blockgeom::parts {} {}")


# A3's input pair

def test_rows_carried_on_by_hand():
    boxes = [(12.17, 5.65), (17.22, 10.97), (17.22, 16.29)]
    assert crossings.carried_on(boxes, 5) == (17.22, 26.93)


def test_rows_of_unequal_width_fail():
    with pytest.raises(CrossingError, match="wide"):
        crossings.carried_on([(12.17, 5.65), (17.22, 10.97), (17.3, 16.29)], 5)


@pytest.mark.parametrize("third", [16.30, 16.28])
def test_rows_at_uneven_pitch_fail(third):
    with pytest.raises(CrossingError, match="apart"):
        crossings.carried_on([(12.17, 5.65), (17.22, 10.97), (17.22, third)], 5)


def test_the_pair_script_draws_one_to_three_rows():
    script = crossings.pair_script(2.815)
    assert script.count("megro::pair") == 3
    assert "-w 2.815 -l 0.35 -pattern ABBAABBA/BAABBAAB/ABBAABBA -dummies 1" in script


def test_the_a3_pair_keeps_each_device_width_to_the_grid():
    sizes = json.loads((ROOT / "sizing" / "sizes.json").read_text())["sizes"]
    device_um = sizes["in_w"] * sizes["in_fingers"]
    drawn_um = 8 * crossings.A3_PAIR_ROWS * crossings.A3_FINGER_UM
    assert abs(drawn_um - device_um) <= 8 * crossings.A3_PAIR_ROWS * 0.005
    assert crossings.A3_FINGER_UM <= 3.0


# Tables

def test_tables_need_their_markers(tmp_path):
    file = tmp_path / "study.md"
    file.write_text(f"# Sizing study\n\n{crossings.END}\n{crossings.BEGIN}\n")
    with pytest.raises(CrossingError, match="markers"):
        crossings.write_tables({}, file)


def test_tables_from_a_garbled_record_fail(tmp_path, monkeypatch, capsys):
    record = tmp_path / "crossings.json"
    record.write_text('{"cases": ')
    monkeypatch.setattr(crossings, "RECORD", record)
    assert crossings.main(["--tables"]) == 1
    assert "error" in capsys.readouterr().err


def test_tables_from_a_missing_record_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RECORD", tmp_path / "crossings.json")
    assert crossings.main(["--tables"]) == 1


def test_the_committed_record_fills_the_study():
    data = json.loads(crossings.RECORD.read_text())
    text = (ROOT / "doc" / "study.md").read_text()
    assert crossings.tables(data) in text
    assert set(data["cases"]) == set(crossings.CASES) | set(crossings.NOMINAL)


# The case that stays

def late_case_log(folder):
    """The tran testbench's log at tt, -40 C, 1.08 V on the extracted block. Trouble with the
    run raises RuntimeError, which the listed miss below does not absorb."""
    if not (ROOT / "build" / "mag" / "dtcomp.mag").is_file():
        raise RuntimeError("no build/mag/dtcomp.mag: run make gds BLOCK=dtcomp first")
    done = subprocess.run(["signoff", "sim", crossings.CONFIG, "tran", "--corner", "tt", "--at", "temp=-40",
                           "--at", "vdd=1.08", "-j", "1", "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    logs = list((folder / "spec" / "tran").glob("*/run.log"))
    if done.returncode not in (0, 1) or len(logs) != 1:
        raise RuntimeError(f"signoff sim exited {done.returncode} with {len(logs)} logs: {done.stdout[-500:]}")
    return logs[0].read_text()


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: brief:crossing:tt_cold in signoff/pending; the extracted dtcomp "
                          "decides only after CLK falls at tt, -40 C, 1.08 V")
def test_the_extracted_block_decides_in_time_at_tt_cold(tmp_path):
    log = late_case_log(tmp_path / "sim")
    printed = re.search(r"^\s*delay_ns\s*=", log, re.MULTILINE)
    late = re.search(r"^\s*\d+ wrong or undecided periods", log, re.MULTILINE)
    if bool(printed) == bool(late):
        raise RuntimeError("the log holds both or neither of the figures and a count of wrong periods")
    assert printed, late.group(0)
