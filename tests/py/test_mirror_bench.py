"""The mirror bench and the mirror limits of the sizing study."""

import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from sizing import mirrors, models, spice  # noqa: E402
from sizing import sizes as sizing_sizes  # noqa: E402
from test_pair_bench import run_deck  # noqa: E402
from test_pelgrom import REPORT, pelgrom_ratio, report_sigma  # noqa: E402

DECK = ROOT / "benches" / "mirror.sp"
RUNS = ROOT / "build" / "tests" / "mirror_bench"
SCHEMATICS = ROOT / "build" / "lib" / "spice"
MANIFESTS = ROOT / "build" / "lib" / "mag"
CONFIG = ROOT / "signoff" / "megro.toml"
FIGURES = {"tailm": "ratio_p_pct", "mirror_nlvt_2to6": "ratio_n_pct"}


def generator(cell):
    path = SCHEMATICS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no {path}: run `make gds` first")
    return path.read_text()


def manifest(cell):
    path = MANIFESTS / f"{cell}.json"
    if not path.is_file():
        pytest.fail(f"no {path}: run `make gds` first")
    return json.loads(path.read_text())


@pytest.fixture(scope="module")
def result():
    found = sizing_sizes.result(sizing_sizes.load())
    if "mirrors" not in found:
        pytest.fail(f"{sizing_sizes.path()} has no mirrors entry: run `make sizing` again")
    return found


def ratios(log):
    return {cell: spice.figure(log, name) for cell, name in FIGURES.items()}


# planted faults, each a copy written by the test

def without_line(text, pattern, what):
    lines = text.splitlines()
    kept = [line for line in lines[1:] if not re.match(pattern, line)]
    assert len(kept) < len(lines) - 1, f"nothing matched {pattern}"
    return "\n".join([f"* deliberate test fault: {what}"] + kept) + "\n"


def planted(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def logs(tmp_path_factory):
    """Every case once, two ngspice runs at a time."""
    faults = tmp_path_factory.mktemp("mirror_faults")
    tailm, nmirror = generator("tailm"), generator("mirror_nlvt_2to6")
    seven = planted(faults, "tailm_seven.spice",
                    without_line(tailm, r"XO8 ", "tailm with output finger XO8 removed"))
    no_diode = planted(faults, "tailm_no_diode.spice",
                       without_line(tailm, r"XR\d+ ", "tailm with its reference fingers removed"))
    deck = DECK.read_text().split("\n", 1)[1]
    assert re.search(r"^\.param irefp=10u$", deck, re.MULTILINE)
    railed = planted(faults, "mirror_railed.sp",
                     "* mirror bench, deliberate test bug: tailm's reference at 5 mA runs into the rail\n"
                     + deck.replace(".param irefp=10u", ".param irefp=5m"))
    cases = {
        "generators": (DECK, tailm + nmirror),
        "tailm_seven": (DECK, seven.read_text() + nmirror),
        "tailm_no_diode": (DECK, no_diode.read_text() + nmirror),
        "tailm_railed": (railed, tailm + nmirror),
    }
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(run_deck, deck_path, RUNS, case, cells)
                   for case, (deck_path, cells) in cases.items()}
        return {case: future.result() for case, future in futures.items()}


def test_generator_schematics_read_zero(logs):
    # Equal fingers at equal voltages carry equal currents.
    found = ratios(logs["generators"])
    print(f"generators: {found}")
    for cell, value in found.items():
        assert abs(value) < 0.01, f"{cell}: {value} %"


def test_a_missing_output_finger_reads_seven_eighths(logs):
    found = ratios(logs["tailm_seven"])
    print(f"tailm with 7 of 8 output fingers: {found['tailm']:.4f} %")
    assert found["tailm"] == pytest.approx(100 * (7 / 8 - 1), abs=0.5)
    assert abs(found["mirror_nlvt_2to6"]) < 0.01


@pytest.mark.parametrize("case", ["tailm_no_diode", "tailm_railed"])
def test_a_reference_that_cannot_be_biased_fails_its_figure(logs, case):
    log = logs[case]
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.figure(log, "ratio_p_pct")
    assert re.search(r"^ratio_p_pct\s*=\s*failed", log, re.MULTILINE)
    assert abs(spice.figure(log, "ratio_n_pct")) < 0.01


def test_the_railed_reference_fails_by_the_guard(logs):
    # At 5 mA the sweep converges with the reference's gate below ground, so it is the
    # guard and not a failed solution that refuses the figure.
    log = logs["tailm_railed"]
    assert "singular" not in log and "stepping failed" not in log
    assert re.search(r"iout_p .* when v\(okp\)=1 failed", log)


@pytest.mark.parametrize("text,match", [
    ("", "no 'ratio_p_pct"),
    ("ratio_p_pct = 0.01\n", "no 'ratio_n_pct"),
    ("ratio_p_pct = failed\nratio_n_pct = 0.0\n", "not a number"),
    ("ratio_p_pct = nan\nratio_n_pct = 0.0\n", "not"),
    ("ratio_p_pct = 0.01\nratio_p_pct = 0.02\nratio_n_pct = 0.0\n", "printed 2 times"),
    ("ratio_p_pct = 0.0\nratio_n_pct = 1.2e-\n", "not a number"),
])
def test_a_missing_or_garbled_output_fails_the_parser(text, match):
    with pytest.raises(spice.SpiceError, match=match):
        ratios(text)


# the sizes and the bias the study takes

@pytest.mark.parametrize("cell", sorted(mirrors.MIRRORS))
def test_typed_sizes_are_the_manifests(cell):
    typed, drawn = mirrors.MIRRORS[cell], manifest(cell)
    for letter, key in (("R", "reference"), ("O", "output")):
        device = drawn["devices"][letter]
        assert device["model"] == typed["model"]
        assert float(device["w"]) == typed["w"] and float(device["l"]) == typed["l"]
        assert int(device["fingers"]) == typed[key]
    r1, r2 = (int(n) for n in drawn["ratio"].split(":"))
    assert r2 / r1 == typed["output"] / typed["reference"]


@pytest.mark.parametrize("cell", sorted(mirrors.MIRRORS))
def test_the_studys_schematic_is_the_generators(cell):
    # the generator writes W and L as typed (1.0 or 2), so they compare as numbers
    def devices(text):
        found = []
        for line in text.splitlines():
            if line.startswith("X"):
                words = line.split()
                sizes = dict(word.split("=") for word in words[6:])
                found.append((*words[:6], float(sizes["W"]), float(sizes["L"])))
        return sorted(found)
    assert devices(mirrors.schematic(cell)) == devices(generator(cell))


def test_the_bench_biases_at_the_studys_density():
    parameters = mirrors.bench_parameters(DECK)
    for cell in mirrors.MIRRORS:
        print(f"{cell}: {mirrors.bias(cell, parameters) * 1e6:g} uA")


def test_a_bench_at_another_bias_is_refused(tmp_path):
    deck = planted(tmp_path, "mirror.sp", DECK.read_text().replace(".param irefn=40u", ".param irefn=20u"))
    with pytest.raises(mirrors.MirrorError, match="not 4e-05 A"):
        mirrors.bias("mirror_nlvt_2to6", mirrors.bench_parameters(deck))


@pytest.mark.parametrize("cell,line,ratio", [
    ("tailm", ".param kp=4", "3.95"), ("tailm", ".param kp=4", "3.97"), ("tailm", ".param kp=4", "3.999"),
    ("tailm", ".param kp=4", "4.0001"), ("tailm", ".param kp=4", "4.03"), ("tailm", ".param kp=4", "4.05"),
    ("mirror_nlvt_2to6", ".param kn=3", "2.99"), ("mirror_nlvt_2to6", ".param kn=3", "3.01"),
])
def test_a_bench_at_another_ratio_is_refused(tmp_path, cell, line, ratio):
    # A ratio of finger counts is exact, so a bench off by far less than a percent is refused too.
    title, text = DECK.read_text().split("\n", 1)
    assert text.count(line + "\n") == 1
    changed = f"{line.split('=')[0]}={ratio}"
    deck = planted(tmp_path, "mirror.sp", f"{title}, deliberate test bug: {changed}\n"
                   + text.replace(line + "\n", changed + "\n"))
    with pytest.raises(mirrors.MirrorError, match="ratio as"):
        mirrors.bias(cell, mirrors.bench_parameters(deck))


@pytest.mark.parametrize("text,value", [("10u", 10e-6), ("40U", 40e-6), ("3", 3.0), ("1.5meg", 1.5e6),
                                        ("2e-3", 2e-3), ("0.5m", 0.5e-3)])
def test_spice_numbers(text, value):
    assert mirrors.spice_number(text) == pytest.approx(value)


def test_a_garbled_spice_number_fails():
    with pytest.raises(mirrors.MirrorError, match="not a SPICE number"):
        mirrors.spice_number("10uA")


# the arithmetic

def test_sigma_by_hand():
    # Avt 10 mV um is a pair's: 10 / sqrt(2) mV um a device, and over 1 um2 each side the
    # difference has 10 / sqrt(2) x sqrt(2) = 10 mV, times gm/Id 10 /V is 10 %.
    assert mirrors.sigma_pct(10.0, 10.0, 1.0, 1.0) == pytest.approx(10.0)
    # 4 and 12 um2: 9 mV um x sqrt((1/4 + 1/12) / 2) = 9 / sqrt(6) = 3.674 mV, at 12 /V 4.409 %.
    assert mirrors.sigma_pct(12.0, 9.0, 4.0, 12.0) == pytest.approx(4.40908, abs=1e-5)


def test_limits_round_down():
    factor = 1 + 2 / math.sqrt(78)
    assert mirrors.sigma_limit_pct(9.7656) == 11.9
    assert mirrors.sigma_limit_pct(5.0 / factor) == 5.0
    assert mirrors.sigma_limit_pct(4.99 / factor) == 4.9
    assert mirrors.ratio_limit_pct(11.9) == 1.19
    assert mirrors.ratio_limit_pct(5.8) == 0.58
    assert mirrors.ratio_limit_pct(0.999) == 0.09


def test_bias_width_by_hand():
    # 10 % at 1 um needs four times the area for 5 %, onto the 5 nm grid upwards.
    assert mirrors.width_for_sigma(1.0, 10.0, 5.0) == 4.0
    assert mirrors.width_for_sigma(1.0, 9.7656, 5.0) == 3.815


@pytest.mark.parametrize("arguments", [(0.0, 10.0, 1.0, 1.0), (10.0, -1.0, 1.0, 1.0), (10.0, 10.0, 0.0, 1.0),
                                       (10.0, 10.0, 1.0, float("nan")), (None, 10.0, 1.0, 1.0),
                                       (10.0, "10", 1.0, 1.0), (True, 10.0, 1.0, 1.0)])
def test_bad_inputs_raise(arguments):
    with pytest.raises(mirrors.MirrorError, match="not a positive number"):
        mirrors.sigma_pct(*arguments)


def test_non_positive_limits_raise():
    for function in (mirrors.sigma_limit_pct, mirrors.ratio_limit_pct):
        with pytest.raises(mirrors.MirrorError):
            function(0.0)
    with pytest.raises(mirrors.MirrorError):
        mirrors.width_for_sigma(1.0, 9.0, -5.0)


def test_a_missing_avt_raises():
    with pytest.raises(mirrors.MirrorError, match="no Avt of pfet_01v8_lvt at L = 0.35"):
        mirrors.avt_of({"pfet_01v8_lvt": {0.5: {"avt_mv_um": 9.0}}}, "pfet_01v8_lvt", 0.35)
    with pytest.raises(mirrors.MirrorError, match="no Avt table"):
        mirrors.avt_table({"devices": {}})


def test_the_factor_is_two_standard_errors_of_40_samples():
    assert 1 + mirrors.STANDARD_ERRORS * models.sample_error(mirrors.SAMPLES) == pytest.approx(1.2265, abs=1e-4)


# the study's entry

def test_the_study_follows_its_own_arithmetic(result):
    entry = result["mirrors"]
    for cell, c in entry["cells"].items():
        predicted = mirrors.sigma_pct(c["gm_id"], c["avt_mv_um"], c["area_reference_um2"], c["area_output_um2"])
        assert c["sigma_pct"] == pytest.approx(predicted)
        assert c["sigma_limit_pct"] == mirrors.sigma_limit_pct(predicted)
        assert c["ratio_limit_pct"] == mirrors.ratio_limit_pct(c["sigma_limit_pct"])
        avt = result["devices"]["avt"][c["model"]][f"{c['l']:g}"]["avt_mv_um"]
        assert c["avt_mv_um"] == avt
        print(f"{cell}: gm/Id {c['gm_id']:.3f} /V, Avt {avt:.3f} mV um, sigma {predicted:.3f} %")


def test_the_studys_gm_id_is_an_op_at_the_bench_bias(result):
    parameters = mirrors.bench_parameters(DECK)
    for cell, c in result["mirrors"]["cells"].items():
        finger = mirrors.reference_finger(cell, mirrors.bias(cell, parameters), RUNS / "op")
        assert finger["gm_id"] == pytest.approx(c["gm_id"], rel=1e-6)
        # below the weak-inversion bound q / kT of 38.7 /V at 27 C
        assert 1.0 < finger["gm_id"] < 38.7


def fake_op(monkeypatch, id_a):
    def run(folder, deck, timeout=spice.RUN_TIMEOUT_S):
        return f"gm_s = 1.2e-04\nid_a = {id_a:.9e}\n"
    monkeypatch.setattr(spice, "run", run)


@pytest.mark.parametrize("share,carried", [(0.9899, False), (0.9901, True), (1.0, True), (1.0099, True),
                                           (1.0101, False)])
def test_the_reference_finger_carries_its_share_within_one_percent(monkeypatch, tmp_path, share, carried):
    # tailm's 10 uA over 2 reference fingers, as the PMOS's negative drain current
    fake_op(monkeypatch, -5e-6 * share)
    if carried:
        assert mirrors.reference_finger("tailm", 10e-6, tmp_path)["id_a"] == pytest.approx(5e-6 * share)
    else:
        with pytest.raises(mirrors.MirrorError, match="carries"):
            mirrors.reference_finger("tailm", 10e-6, tmp_path)


def row_block(text, row):
    start = text.index(f'name = "{row}"')
    return text[start:].split("[[", 1)[0]


def row_value(block, key):
    found = re.search(rf"^{key} = (-?[0-9.]+)$", block, re.MULTILINE)
    assert found, f"no {key} in\n{block}"
    return float(found.group(1))


def test_typed_limits_of_megro_are_the_derived_ones(result):
    text = CONFIG.read_text()
    for cell, c in result["mirrors"]["cells"].items():
        sigma = row_block(text, c["sigma_row"])
        assert row_value(sigma, "max") == c["sigma_limit_pct"], c["sigma_row"]
        assert row_value(sigma, "samples") == mirrors.SAMPLES
        ratio = row_block(text, c["ratio_row"])
        assert row_value(ratio, "max") == c["ratio_limit_pct"], c["ratio_row"]
        assert row_value(ratio, "min") == -c["ratio_limit_pct"], c["ratio_row"]
        for block in (sigma, ratio):
            assert f'cell = "{cell}"' in block and "stretch" not in block


# the second estimate: the prediction against sign-off's own 40 samples

@pytest.mark.parametrize("cell", sorted(mirrors.MIRRORS))
def test_measured_sigma_follows_the_prediction(cell, result):
    c = result["mirrors"]["cells"][cell]
    measured, key = report_sigma(REPORT, c["sigma_row"], deck="benches/mirror.sp")
    ratio = pelgrom_ratio(measured, c["sigma_pct"])
    print(f"{cell}: {key} = {measured:.4g} %, predicted {c['sigma_pct']:.4g} %, ratio {ratio:.3f}")
