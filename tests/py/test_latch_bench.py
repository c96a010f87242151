"""The latch benches (benches/latch.sp, benches/latch_imbalance.sp) on the latches'
generator schematics and on stand-ins, assembled as signoff assembles a run.

Second method at one point: each fitted time constant against C / gm from one AC analysis
of the same latch and loads, and the imbalance against a known source in series with one
latch input.
"""

import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "py"))

from sizing import mirrors, models  # noqa: E402
from sizing import sizes as sizing_sizes  # noqa: E402
from sizing.avt import AvtError, read_figure  # noqa: E402
from test_pair_bench import VDD, ngspice, pdk_root  # noqa: E402

TAU_DECK = ROOT / "benches" / "latch.sp"
IMBALANCE_DECK = ROOT / "benches" / "latch_imbalance.sp"
RUNS = ROOT / "build" / "tests" / "latch_bench"
LIBRARY = ROOT / "build" / "lib"
FREQUENCY = 1e6

# each latch of the tau bench: its figure, and its widths over the study's
LATCHES = {"lat": ("tau_ps", 1), "lat_2x": ("tau_2x_ps", 2), "lat_4x": ("tau_4x_ps", 4),
           "lat_8x": ("tau_8x_ps", 8)}


def latch_schematics():
    texts = []
    for cell in LATCHES:
        path = LIBRARY / "spice" / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"no {path}: run `make gds BLOCK=megro` first")
        texts.append(path.read_text())
    return "".join(texts)


def linear_latch(gm, c, feedback=1, name="lat"):
    """A stand-in latch of two cross-coupled transconductances about VDD/2, linear within
    tens of mV and saturating at 0.3 V, each output with C to ground: the difference grows
    as exp(t (gm - g0) / C); feedback=-1 makes it decay instead."""
    g0 = gm / 3
    swing = 0.3
    return "\n".join([
        f".subckt {name} Q QB SQ SQB VDD VSS",
        "Vmid mid VSS {vdd / 2}",
        f"Bq Q mid I={feedback * gm:g} * {swing:g} * tanh((v(QB) - v(mid)) / {swing:g})",
        f"Bqb QB mid I={feedback * gm:g} * {swing:g} * tanh((v(Q) - v(mid)) / {swing:g})",
        f"Rq Q mid {1 / g0:g}", f"Rqb QB mid {1 / g0:g}",
        f"Cq Q VSS {c:g}", f"Cqb QB VSS {c:g}",
        f".ends {name}", ""])


def linear_latches(feedback=1):
    return "".join(linear_latch(LINEAR_GM, LINEAR_C, feedback, name) for name in LATCHES)


def assemble(deck, case, cells, corner="tt", vdd=VDD, temp=27, patch=None):
    title, body = deck.read_text().split("\n", 1)
    assert title.startswith("*"), "the deck's first line must be its title"
    if patch:
        old, new = patch
        assert body.count(old) == 1, f"the patch's line {old!r} is not in {deck.name} once"
        body = body.replace(old, new)
    head = (f"* {deck.stem} bench, case {case}\n"
            f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {corner}\n"
            f".param vdd={vdd}\n.temp {temp}\n")
    return ngspice(RUNS / case, head + cells + body)


# deliberate test faults: a known source in series with one latch input, in a copy of the bench
INPUT_Q = "Bq inq 0 V=v(cm)+v(half)"
INPUT_QB = "Bqb inqb 0 V=v(cm)-v(half)"

CASES = {
    "tau_schematic": (TAU_DECK, None, None),
    "tau_linear": (TAU_DECK, "linear", None),
    "tau_decaying": (TAU_DECK, "decaying", None),
    "imbalance_schematic": (IMBALANCE_DECK, None, None),
    "imbalance_1mv_on_q": (IMBALANCE_DECK, None, (INPUT_Q, INPUT_Q + "+1m")),
    "imbalance_1mv_on_qb": (IMBALANCE_DECK, None, (INPUT_QB, INPUT_QB + "+1m")),
    "imbalance_inside_bracket": (IMBALANCE_DECK, None, (INPUT_Q, INPUT_Q + "+4.9m")),
    "imbalance_outside_bracket": (IMBALANCE_DECK, None, (INPUT_Q, INPUT_Q + "+5.1m")),
}
LINEAR_GM = 1e-3
LINEAR_C = 100e-15


def run_case(case):
    deck, stand_in, patch = CASES[case]
    if stand_in == "linear":
        cells = linear_latches()
    elif stand_in == "decaying":
        cells = linear_latches(feedback=-1)
    else:
        cells = latch_schematics()
    return assemble(deck, case, cells, patch=patch)


@pytest.fixture(scope="module")
def logs():
    """Every case once, two ngspice runs at a time."""
    print(f"latch benches: {len(CASES)} cases")
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {case: pool.submit(run_case, case) for case in CASES}
        return {case: future.result() for case, future in futures.items()}


# time constant

def latch_blocks(text):
    """The tau deck's paragraphs ahead of the release: the latches' own by cell name,
    and the ones they share."""
    bench = text.split("\n", 1)[1]
    own, shared = {}, []
    for paragraph in bench[:bench.index("* Q held")].strip().split("\n\n"):
        header = paragraph.split("\n", 1)[0]
        if header[2:] in LATCHES:
            own[header[2:]] = paragraph
        else:
            shared.append(paragraph)
    return own, "\n\n".join(shared)


def load_differences(text):
    """The latches whose loads in the tau deck are not lat's, each against lat's with its
    name and node suffix taken out; a latch the deck lacks counts too."""
    own, _ = latch_blocks(text)
    differ = []
    for cell in LATCHES:
        suffix = cell[len("lat_"):] if cell != "lat" else ""
        block = own.get(cell, "").replace(cell, "lat")
        if suffix:
            block = block.replace(suffix, "")
        if block != own.get("lat"):
            differ.append(cell)
    return differ


def hand_tau(cells, case, cell="lat"):
    """C / gm of CELL with the bench's loads, from an AC source on each output in
    opposite phase at its metastable point: the admittance's imaginary part is the
    differential C, and its real part, negative, the net positive feedback gm - g0."""
    own, shared = latch_blocks(TAU_DECK.read_text())
    loads = shared + "\n" + own[cell] + "\n"
    q = own[cell].split("\n")[1].split()[1]
    qb = own[cell].split("\n")[1].split()[2]
    head = (f"* latch hand calculation, {case}\n"
            f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice tt\n"
            f".param vdd={VDD}\n.temp 27\n")

    # metastable point: the outputs joined
    log = ngspice(RUNS / f"{case}_op", head + cells + loads + f"Vjoin {q} {qb} 0\n"
                  f".control\nop\nlet middle = v({q})\necho middle_v = $&middle\n.endc\n.end\n")
    middle = read_figure(log, "middle_v")
    assert 0.2 * VDD < middle < 0.8 * VDD

    # admittance in opposite phase
    log = ngspice(RUNS / f"{case}_ac", head + cells + loads +
                  f"Vq {q} 0 dc {middle!r} ac 1 0\nVqb {qb} 0 dc {middle!r} ac 1 180\n"
                  f".control\nac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
                  "let admittance = -i(vq)\n"
                  f"let c = imag(admittance) / (2 * 3.141592653589793 * {FREQUENCY:g})\n"
                  "let g = real(admittance)\n"
                  "echo c_f = $&c\necho g_s = $&g\n.endc\n.end\n")
    c, g = read_figure(log, "c_f"), read_figure(log, "g_s")
    assert c > 0 and g < 0, f"C {c} F and G {g} S: no positive feedback at the metastable point"
    return c / -g * 1e12


@pytest.mark.parametrize("cell", LATCHES)
def test_linear_latch_reads_its_time_constant(logs, cell):
    # C / (gm - g0) with the stand-in's own C; the kit's loads on each output add a few fF
    tau = read_figure(logs["tau_linear"], LATCHES[cell][0])
    expected = LINEAR_C / (LINEAR_GM - LINEAR_GM / 3) * 1e12
    assert expected < tau < expected * 1.1


@pytest.mark.parametrize("cell", LATCHES)
def test_decaying_difference_gives_no_figure(logs, cell):
    with pytest.raises(AvtError):
        read_figure(logs["tau_decaying"], LATCHES[cell][0])


@pytest.mark.parametrize("cell", LATCHES)
def test_time_constant_against_hand_calculation(logs, cell):
    tau = read_figure(logs["tau_schematic"], LATCHES[cell][0])
    hand = hand_tau(latch_schematics(), f"tau_hand_{cell}", cell)
    print(f"{cell} at tt: fitted tau {tau:.2f} ps, C / gm {hand:.2f} ps")
    assert 0.7 < tau / hand < 1.4


def test_every_latch_has_lats_loads():
    assert load_differences(TAU_DECK.read_text()) == []


def test_a_changed_load_is_found():
    # deliberate test bug: one inverter of lat_4x made wider
    text = TAU_DECK.read_text()
    line = "XIq4xp oq4x q4x vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15"
    assert text.count(line) == 1
    assert load_differences(text.replace(line, line.replace("W=0.84", "W=0.85"))) == ["lat_4x"]


def test_a_missing_latch_is_found():
    text = TAU_DECK.read_text()
    own, _ = latch_blocks(text)
    assert load_differences(text.replace(own["lat_8x"], "* spare")) == ["lat_8x"]


# imbalance

def test_schematic_is_balanced(logs):
    assert abs(read_figure(logs["imbalance_schematic"], "vos_mv")) < 1e-3


@pytest.mark.parametrize("case,expected", [("imbalance_1mv_on_q", -1.0), ("imbalance_1mv_on_qb", 1.0),
                                           ("imbalance_inside_bracket", -4.9)])
def test_series_source_reads_back(logs, case, expected):
    # 1 mV more on INQ is balanced by 1 mV less between the inputs
    assert read_figure(logs[case], "vos_mv") == pytest.approx(expected, abs=1e-3)


def test_outside_the_bracket_gives_no_figure(logs):
    log = logs["imbalance_outside_bracket"]
    with pytest.raises(AvtError):
        read_figure(log, "vos_mv")
    assert "no imbalance figure" in log


# the benches and the cell against the study

def study_sizes():
    return sizing_sizes.load()["sizes"]


def device_size(deck, instance):
    match = re.search(rf"^{instance} .* W=([0-9.]+) L=([0-9.]+)$", deck.read_text(), re.MULTILINE)
    assert match, f"{deck.name}: no instance {instance}"
    return float(match.group(1)), float(match.group(2))


@pytest.mark.parametrize("deck,instance,w,l", [
    (IMBALANCE_DECK, "XMq", "lin_w", "lin_l"), (IMBALANCE_DECK, "XRq", "lrst_w", "lrst_l"),
    (TAU_DECK, "XRq", "lrst_w", "lrst_l"), (TAU_DECK, "XIqn", "inv_n_w", "inv_l"),
    (TAU_DECK, "XIqp", "inv_p_w", "inv_l"), (IMBALANCE_DECK, "XIqp", "inv_p_w", "inv_l")])
def test_bench_devices_are_the_studys(deck, instance, w, l):
    sizes = study_sizes()
    assert device_size(deck, instance) == pytest.approx((sizes[w], sizes[l]))


@pytest.mark.parametrize("cell", LATCHES)
def test_latch_holds_the_studys_latch_at_its_scale(cell):
    sizes = study_sizes()
    scale = LATCHES[cell][1]
    manifest = LIBRARY / "mag" / f"{cell}.json"
    if not manifest.is_file():
        pytest.fail(f"no {manifest}: run `make gds BLOCK=megro` first")
    devices = json.loads(manifest.read_text())["devices"]
    for device, w, l in (("N1", "xn_w", "xn_l"), ("P1", "xp_w", "xp_l")):
        drawn = devices[device]
        assert float(drawn["w"]) * int(drawn["fingers"]) == pytest.approx(scale * sizes[w])
        assert float(drawn["l"]) == pytest.approx(sizes[l])


@pytest.mark.parametrize("cell", [cell for cell in LATCHES if cell != "lat"])
def test_each_wider_latch_has_its_row(cell):
    text = (ROOT / "signoff" / "megro.toml").read_text()
    block = text[text.index(f'name = "{cell}_tau"'):].split("[[spec]]")[0]
    assert f'figure = "latch.{LATCHES[cell][0]}"' in block
    assert f'cell = "{cell}"' in block


def typed_limit(row, key):
    text = (ROOT / "signoff" / "megro.toml").read_text()
    block = text[text.index(f'name = "{row}"'):].split("[[spec]]")[0]
    return float(re.search(rf"^{key} = (-?[0-9.]+)", block, re.MULTILINE).group(1))


def test_latch_limits_of_megro_are_the_derived_ones():
    result = sizing_sizes.result(sizing_sizes.load())
    spec = result["specification"]
    allowed = []
    for corner, figures in result["corners"].items():
        bias = figures["bias"]
        vdd = {"tt": 1.2, "ss": 1.08, "ff": 1.32}[corner]
        allowed.append(models.latch_tau_limit(spec["delay_ns"], figures["tran"]["delay_ns"],
                                              bias["c_latch_ff"] / bias["gm_latch_s"] * 1e-6, vdd,
                                              figures["delay_model"]["dv0"]))
    tau = mirrors.round_down(min(allowed) * 1000, 10)
    imbalance = mirrors.round_down(0.1 * result["offset"]["gain_final_least"][1], 0.01)
    print(f"lat_tau {tau:g} ps, lat_sys {imbalance:g} mV")

    # A limit is never eased: a later study may move the derived value up, but not the limit.
    assert 0.97 * tau <= typed_limit("lat_tau", "max") <= tau
    assert 0.97 * imbalance <= typed_limit("lat_sys", "max") <= imbalance
    assert typed_limit("lat_sys", "min") == -typed_limit("lat_sys", "max")
