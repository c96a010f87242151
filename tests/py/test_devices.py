"""sizing.devices: the threshold deck, its figures and one real run of the LVT pair."""

import json
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sizing import devices, spice  # noqa: E402


def good_output(dev, shift=0.0, scale=1.0, cc=0.45):
    lines = []
    for l in devices.lengths(dev):
        sign = -1 if dev.startswith("nfet") else 1
        lines += [f"vth_cc_{devices.tag(l)}        =  {cc:.1e}",
                  f"vth_bsim_{devices.tag(l)} = {0.47 + shift:e}",
                  f"id_{devices.tag(l)} = {sign * scale * devices.target_current(l):e}"]
    return "\n".join(lines) + "\n"


# lengths and names

def test_lengths_start_at_the_least_l_of_each_device():
    assert devices.lengths("nfet_01v8") == [0.15, 0.35, 0.5, 0.75, 1.0]
    assert devices.lengths("pfet_01v8_hvt") == [0.15, 0.35, 0.5, 0.75, 1.0]
    assert devices.lengths("pfet_01v8_lvt") == [0.35, 0.5, 0.75, 1.0]


def test_figure_names_carry_no_dot():
    assert [devices.tag(l) for l in (0.15, 0.5, 1.0)] == ["l0p15", "l0p5", "l1"]


# the deck

def test_nfet_deck_holds_source_and_body_at_ground(kit):
    deck = devices.vth_deck("nfet_01v8_lvt", "tt")
    print(deck)
    assert f".lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt\n" in deck
    assert ".temp 27\n" in deck and "Vdd vdd 0 1.2\n" in deck and "Vgate g 0 0\n" in deck
    assert "X1 d1 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15\n" in deck
    assert "X5 d5 g 0 0 sky130_fd_pr__nfet_01v8_lvt W=2 L=1\n" in deck
    assert deck.count(" sky130_fd_pr__nfet_01v8_lvt W=2 ") == 5
    assert "Vd1 d1 0 0.6\n" in deck and "Vd5 d5 0 0.6\n" in deck
    assert "let vgs = v(g)\n" in deck
    assert "meas dc vth_cc_l0p15 find vgs when i(vd1)=-1.33333e-06\n" in deck
    assert "meas dc vth_cc_l0p5 find vgs when i(vd3)=-4e-07\n" in deck
    assert "meas dc vth_cc_l1 find vgs when i(vd5)=-2e-07\n" in deck
    assert "let vth_bsim_l0p75 = @m.x4.msky130_fd_pr__nfet_01v8_lvt[vth]\n" in deck
    assert "seed" not in deck and "_mm" not in deck


def test_pfet_deck_holds_source_and_body_at_vdd(kit):
    deck = devices.vth_deck("pfet_01v8_lvt", "ss_cold")
    print(deck)
    assert "sky130.lib.spice ss\n" in deck and ".temp -40\n" in deck and "Vdd vdd 0 1.08\n" in deck
    assert "Vgate vdd g 0\n" in deck and "let vgs = v(vdd) - v(g)\n" in deck
    assert "X1 d1 g vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35\n" in deck
    assert deck.count(" sky130_fd_pr__pfet_01v8_lvt W=2 ") == 4
    assert "Vd1 d1 0 0.54\n" in deck and "Vd4 d4 0 0.54\n" in deck
    assert "meas dc vth_cc_l0p35 find vgs when i(vd1)=5.71429e-07\n" in deck
    assert "meas dc vth_cc_l1 find vgs when i(vd4)=2e-07\n" in deck
    assert "alter Vgate dc = $&vth_cc_l0p5\n" in deck


def test_gate_sweeps_in_millivolt_steps_past_vdd(kit):
    deck = devices.vth_deck("pfet_01v8_hvt", "ff")
    assert "dc Vgate 0 1.8 0.001\n" in deck and "Vd1 d1 0 0.66\n" in deck


def test_device_not_on_this_machine_fails(kit, tmp_path):
    with pytest.raises(spice.SpiceError, match="device 'nokit' is not one of"):
        devices.vth_deck("nokit", "tt")
    with pytest.raises(spice.SpiceError, match="nokit"):
        devices.vth_run("nokit", "tt", runs=tmp_path / "runs")
    with pytest.raises(spice.SpiceError, match="nokit"):
        devices.vth_table(devices=["nokit"], runs=tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_unknown_corner_fails(kit):
    with pytest.raises(spice.SpiceError, match="corner 'typ'"):
        devices.vth_deck("nfet_01v8", "typ")


def test_no_jobs_fails(kit, tmp_path):
    with pytest.raises(spice.SpiceError, match="jobs"):
        devices.vth_table(jobs=0, runs=tmp_path)


# reading the output

def test_reads_both_methods_of_every_length():
    table = devices.read_vth(good_output("pfet_01v8_lvt"), "pfet_01v8_lvt")
    assert list(table) == [0.35, 0.5, 0.75, 1.0]
    assert table[0.5] == {"cc": pytest.approx(0.45), "bsim": pytest.approx(0.47)}


@pytest.mark.parametrize("line", ["vth_cc_l0p5 = failed", "vth_cc_l0p5 = 4.5e-01 V", "vth_cc_l0p5 =",
                                  "vth_cc_l0p5 = nan"])
def test_garbled_figure_fails(line):
    text = good_output("nfet_01v8").replace("vth_cc_l0p5        =  4.5e-01", line)
    with pytest.raises(spice.SpiceError, match="vth_cc_l0p5"):
        devices.read_vth(text, "nfet_01v8")


def test_missing_figure_fails():
    text = good_output("nfet_01v8")
    text = "\n".join(line for line in text.splitlines() if not line.startswith("vth_bsim_l1 "))
    with pytest.raises(spice.SpiceError, match="no 'vth_bsim_l1 = "):
        devices.read_vth(text, "nfet_01v8")


def test_empty_output_fails():
    with pytest.raises(spice.SpiceError, match="no 'vth_cc_l0p15 = "):
        devices.read_vth("", "nfet_01v8")


def test_current_off_the_target_fails():
    with pytest.raises(spice.SpiceError, match="at the found gate"):
        devices.read_vth(good_output("nfet_01v8", scale=1.05), "nfet_01v8")


@pytest.mark.parametrize("dev", ["nfet_01v8", "pfet_01v8_lvt"])
@pytest.mark.parametrize("scale", [1.019, 0.981])
def test_current_inside_its_tolerance_reads(dev, scale):
    assert len(devices.read_vth(good_output(dev, scale=scale), dev)) == len(devices.lengths(dev))


@pytest.mark.parametrize("dev", ["nfet_01v8", "pfet_01v8_lvt"])
@pytest.mark.parametrize("scale", [1.021, 0.979])
def test_current_just_past_its_tolerance_fails(dev, scale):
    with pytest.raises(spice.SpiceError, match="at the found gate"):
        devices.read_vth(good_output(dev, scale=scale), dev)


def test_least_positive_constant_current_vth_reads():
    table = devices.read_vth(good_output("pfet_01v8", cc=1e-3), "pfet_01v8")
    assert all(entry["cc"] == pytest.approx(1e-3) for entry in table.values())


@pytest.mark.parametrize("cc", [0.0, -1e-3, -0.45])
def test_constant_current_vth_of_zero_or_less_fails(cc):
    with pytest.raises(spice.SpiceError, match="constant-current vth .* not positive"):
        devices.read_vth(good_output("nfet_01v8", cc=cc), "nfet_01v8")


def test_negative_bsim_vth_fails():
    with pytest.raises(spice.SpiceError, match="not positive"):
        devices.read_vth(good_output("pfet_01v8", shift=-1.0), "pfet_01v8")


def test_run_whose_device_never_reaches_the_current_fails(kit, monkeypatch, tmp_path):
    output = good_output("pfet_01v8").replace("vth_cc_l0p5        =  4.5e-01\n", "")
    stderr = ("Error: measure  vth_cc_l0p5  find(AT) : out of interval\n"
              " meas dc vth_cc_l0p5 find vgs when i(vd3)=4e-07 failed!\n")

    def ngspice(*args, **kwargs):
        return subprocess.CompletedProcess(args[0], 0, output, stderr)
    monkeypatch.setattr(spice.subprocess, "run", ngspice)
    with pytest.raises(spice.SpiceError, match="vth_cc_l0p5  find"):
        devices.vth_run("pfet_01v8", "ss_cold", runs=tmp_path)
    with pytest.raises(spice.SpiceError, match="no 'vth_cc_l0p5 = "):
        devices.read_vth(output, "pfet_01v8")


def test_tables_keep_lengths_as_text_in_json():
    record = devices.keyed_by_text({"nfet_01v8": {"tt": {0.15: {"cc": 0.6, "bsim": 0.7}}}})
    assert json.loads(json.dumps(record)) == {"nfet_01v8": {"tt": {"0.15": {"cc": 0.6, "bsim": 0.7}}}}


# one real run of the LVT pair at tt

LVT = ["nfet_01v8_lvt", "pfet_01v8_lvt"]


@pytest.fixture(scope="module")
def lvt_table(tmp_path_factory):
    print("devices: ngspice, nfet_01v8_lvt and pfet_01v8_lvt at tt")
    return devices.vth_table(corners=["tt"], jobs=1, devices=LVT, runs=tmp_path_factory.mktemp("vth"))


@pytest.mark.parametrize("dev", LVT)
def test_both_methods_give_a_plausible_vth(lvt_table, dev):
    by_length = lvt_table[dev]["tt"]
    assert list(by_length) == devices.lengths(dev)
    for l, entry in by_length.items():
        print(f"{dev} L={l:g} cc={entry['cc']:.4f} bsim={entry['bsim']:.4f}")
        assert 0.2 < entry["cc"] < 0.8
        assert 0.2 < entry["bsim"] < 0.8
        assert abs(entry["cc"] - entry["bsim"]) < 0.15


def test_pfet_lvt_vth_rises_with_length(lvt_table):
    cc = [entry["cc"] for entry in lvt_table["pfet_01v8_lvt"]["tt"].values()]
    assert cc == sorted(cc) and cc[-1] - cc[0] > 0.05


def check_deck(table):
    """Every device and length of TABLE on a gate of its own at the found vth, one op."""
    process, vdd, temp = spice.corner("tt")
    lines = ["* devices: drain current at the constant-current vth", spice.library_line(process),
             f".temp {temp:g}", f"Vdd vdd 0 {vdd:g}"]
    instances = {}
    for dev in LVT:
        model, kind = spice.device(dev)
        rail = "0" if kind == "n" else "vdd"
        for l, entry in table[dev]["tt"].items():
            index = len(instances) + 1
            gate = f"g{index} 0" if kind == "n" else f"vdd g{index}"
            lines += [f"Vg{index} {gate} {entry['cc']!r}",
                      f"X{index} d{index} g{index} {rail} {rail} {model} W=2 L={l:g}",
                      f"Vd{index} d{index} 0 {vdd / 2:g}"]
            instances[dev, l] = index
    lines += [".control", "op"]
    for index in instances.values():
        lines += [f"let current_{index} = i(vd{index})", f"print current_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", instances


def test_an_op_at_the_found_gate_gives_the_target_current(lvt_table, tmp_path):
    print("devices: ngspice, op at the found gates")
    deck, instances = check_deck(lvt_table)
    log = spice.run(tmp_path / "check", deck)
    assert len(instances) == 9
    for (dev, l), index in instances.items():
        current = abs(spice.figure(log, f"current_{index}"))
        target = devices.VTH_CURRENT_A_PER_SQUARE * 2 / l
        print(f"{dev} L={l:g} |Id|={current:.4g} A, target {target:.4g} A")
        assert current == pytest.approx(target, rel=0.02)
