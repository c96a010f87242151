"""The xschem schematics of dtcomp and dtcomp_conv, and their netlists."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCHEMATICS = ROOT / "xschem"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(SCHEMATICS))

import check_netlist  # noqa: E402
from make_schematics import FORMAT  # noqa: E402
from sizing import core, spice  # noqa: E402
from sizing import sizes as sizing_sizes  # noqa: E402

NETLISTS = ROOT / "build" / "xschem"
RUNS = ROOT / "build" / "tests" / "schematics"
PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN"]
TAILS = {"dtcomp": "dtcomp_tail_limited", "dtcomp_conv": "dtcomp_tail_conventional"}
PARTS = {"dtcomp_clock", "dtcomp_preamp", "dtcomp_latch", "dtcomp_output"}
KIT_DEFAULTS = {"nf": 1}
VID_MV = 1.0
XSCHEM_TIMEOUT_S = 60


@pytest.fixture(scope="module")
def sizes():
    return sizing_sizes.load()["sizes"]


def netlist_text(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"no {path}: run `make netlist` first")
    return path.read_text()


@pytest.fixture(scope="module")
def netlists():
    return {cell: check_netlist.subcircuits(netlist_text(cell)) for cell in TAILS}


def planted(source, target, old, new, what):
    """A copy of SOURCE at TARGET with OLD replaced by NEW, marked as a test bug on its second line."""
    text = source.read_text()
    assert text.count(old) == 1, f"'{old}' is not in {source.name} exactly once"
    first, rest = text.replace(old, new).split("\n", 1)
    comment = "* deliberate test bug: " + what
    target.write_text(f"{first}\n{comment}\n{rest}")
    return target


# the sizes typed into the schematics

def expected_devices(sizes):
    """{(schematic, device): (flavour, W, L, instances)} at the study's sizes."""
    s = sizes
    x = s["tail_x"]
    inverters = {
        ("dtcomp_clock", "CK1N"): ("nfet_01v8", s["clk1_n_w"], s["inv_l"]),
        ("dtcomp_clock", "CK1P"): ("pfet_01v8", s["clk1_p_w"], s["inv_l"]),
        ("dtcomp_clock", "CK2N"): ("nfet_01v8", s["clk2_n_w"], s["inv_l"]),
        ("dtcomp_clock", "CK2P"): ("pfet_01v8", s["clk2_p_w"], s["inv_l"]),
        ("dtcomp_output", "OPN"): ("nfet_01v8", s["inv_n_w"], s["inv_l"]),
        ("dtcomp_output", "OPP"): ("pfet_01v8", s["inv_p_w"], s["inv_l"]),
        ("dtcomp_output", "OMN"): ("nfet_01v8", s["inv_n_w"], s["inv_l"]),
        ("dtcomp_output", "OMP"): ("pfet_01v8", s["inv_p_w"], s["inv_l"]),
    }
    found = {key: (*value, 1) for key, value in inverters.items()}
    found.update({
        ("dtcomp_preamp", "M3"): ("pfet_01v8_lvt", s["in_w"], s["in_l"], s["in_fingers"]),
        ("dtcomp_preamp", "M4"): ("pfet_01v8_lvt", s["in_w"], s["in_l"], s["in_fingers"]),
        ("dtcomp_preamp", "M6"): ("nfet_01v8", s["rst_w"], s["rst_l"], 1),
        ("dtcomp_preamp", "M7"): ("nfet_01v8", s["rst_w"], s["rst_l"], 1),
        ("dtcomp_tail_limited", "M14"): ("pfet_01v8_lvt", x, s["lim_l"], 1),
        ("dtcomp_tail_limited", "M15"): ("pfet_01v8_lvt", x, s["lim_l"], 1),
        ("dtcomp_tail_limited", "M5"): ("pfet_01v8_lvt", 2 * x, s["tail_l"], 1),
        ("dtcomp_tail_conventional", "M5"): ("pfet_01v8_lvt", x, s["tail_l"], 1),
        ("dtcomp_latch", "MIP"): ("nfet_01v8_lvt", s["lin_w"], s["lin_l"], 1),
        ("dtcomp_latch", "MIM"): ("nfet_01v8_lvt", s["lin_w"], s["lin_l"], 1),
        ("dtcomp_latch", "MXNP"): ("nfet_01v8_lvt", s["xn_w"], s["xn_l"], 1),
        ("dtcomp_latch", "MXNM"): ("nfet_01v8_lvt", s["xn_w"], s["xn_l"], 1),
        ("dtcomp_latch", "MXPP"): ("pfet_01v8_lvt", s["xp_w"], s["xp_l"], 1),
        ("dtcomp_latch", "MXPM"): ("pfet_01v8_lvt", s["xp_w"], s["xp_l"], 1),
        ("dtcomp_latch", "MRP"): ("pfet_01v8", s["lrst_w"], s["lrst_l"], 1),
        ("dtcomp_latch", "MRM"): ("pfet_01v8", s["lrst_w"], s["lrst_l"], 1),
    })
    return found


def attributes(text):
    """key=value pairs of an xschem attribute string; a value may be quoted."""
    return {key: quoted if quoted else plain
            for key, quoted, plain in re.findall(r'(\w+)=(?:"((?:[^"\\]|\\.)*)"|(\S+))', text)}


def schematic_devices(folder):
    """{(schematic, device): attributes} of every kit device placed in FOLDER's block
    schematics; the testbenches (tb_*) hold devices of their own."""
    found = {}
    pattern = re.compile(r"^C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{([^{}]*)\}\s*$", re.MULTILINE)
    for path in sorted(Path(folder).glob("dtcomp*.sch")):
        text = path.read_text()
        records = pattern.findall(text)
        assert len(records) == text.count("{sky130_fd_pr/"), f"{path.name}: a device record that does not parse"
        for symbol, record in records:
            values = attributes(record)
            name = re.fullmatch(r"(\w+)(?:\[(\d+):(\d+)\])?", values.get("name", ""))
            assert name, f"{path.name}: device name '{values.get('name')}' is not NAME or NAME[HIGH:LOW]"
            count = 1 if name.group(2) is None else abs(int(name.group(2)) - int(name.group(3))) + 1
            found[(path.stem, name.group(1))] = dict(values, symbol=symbol, count=count)
    return found


def size_errors(folder, sizes):
    """Every device of FOLDER's schematics whose flavour, W, L, count or multiplier differs from the study."""
    expected = expected_devices(sizes)
    placed = schematic_devices(folder)
    errors = [f"{schematic}: {device} is missing" for schematic, device in expected.keys() - placed.keys()]
    errors += [f"{schematic}: {device} is not in the study" for schematic, device in placed.keys() - expected.keys()]
    for key in sorted(expected.keys() & placed.keys()):
        flavour, w, l, count = expected[key]
        found = placed[key]
        where = f"{key[0]}: {key[1]}"
        if found["symbol"] != flavour or found.get("model") != flavour:
            errors.append(f"{where} is {found['symbol']} (model {found.get('model')}), not {flavour}")
        for name, value in (("W", w), ("L", l)):
            try:
                typed = float(found.get(name, ""))
            except ValueError:
                errors.append(f"{where} has {name}={found.get(name)!r}, not a number")
                continue
            if abs(typed - value) > 1e-9:
                errors.append(f"{where} has {name}={typed:g}, the study has {value:g}")
        if found["count"] != count:
            errors.append(f"{where} has {found['count']} instances, the study has {count}")
        for name in ("nf", "mult", "m"):
            if found.get(name, "1") != "1":
                errors.append(f"{where} has {name}={found[name]}")
    return errors


def test_every_typed_size_is_the_studys(sizes):
    errors = size_errors(SCHEMATICS, sizes)
    print(f"{len(schematic_devices(SCHEMATICS))} devices against build/sizing.json: {errors or 'equal'}")
    assert not errors


@pytest.mark.parametrize("schematic,old,new,match", [
    ("dtcomp_latch", "name=MIP W={lin_w:g} ", "name=MIP W=5.5 ", "MIP has W=5.5"),
    ("dtcomp_tail_limited", "name=M15 W={tail_x:g} L={lim_l:g}", "name=M15 W={tail_x:g} L=0.75",
     "M15 has L=0.75"),
    ("dtcomp_preamp", "name=M4[15:0]", "name=M4[14:0]", "M4 has 15 instances"),
    ("dtcomp_latch", "nfet_01v8_lvt.sym} 500", "nfet_01v8.sym} 500", "MXNP is nfet_01v8 "),
    ("dtcomp_output", "name=OMP W=0.84 L=0.15 nf=1 mult=1", "name=OMP W=0.84 L=0.15 nf=1 mult=2",
     "OMP has mult=2"),
])
def test_a_size_typed_wrong_is_caught(sizes, tmp_path, schematic, old, new, match):
    for key, value in sizes.items():
        old, new = (text.replace("{" + key + ":g}", f"{value:g}") for text in (old, new))
    for path in SCHEMATICS.glob("*.sch"):
        shutil.copy(path, tmp_path)
    planted(SCHEMATICS / f"{schematic}.sch", tmp_path / f"{schematic}.sch", old, new,
            f"{schematic} with '{old}' typed as '{new}'")
    errors = size_errors(tmp_path, sizes)
    print(f"{schematic}, '{new}': {errors}")
    assert any(match in error for error in errors), errors


# the two netlists

def test_the_netlists_pass_their_checker():
    for cell in TAILS:
        found = check_netlist.problems(NETLISTS / f"{cell}.spice", cell, PORTS,
                                       logs=[NETLISTS / f"{cell}.log", NETLISTS / f"{cell}.out"])
        print(f"{cell}: {found or 'ok'}")
        assert not found


def bodies(blocks):
    return {name: (pins, [card for _, card in body]) for name, (pins, body) in blocks.items()}


def test_the_blocks_differ_only_in_the_tail(netlists):
    limited, conventional = bodies(netlists["dtcomp"]), bodies(netlists["dtcomp_conv"])
    assert set(limited) == PARTS | {"dtcomp", TAILS["dtcomp"]}
    assert set(conventional) == PARTS | {"dtcomp_conv", TAILS["dtcomp_conv"]}

    # the shared parts
    for name in sorted(PARTS):
        print(f"{name}: {len(limited[name][1])} cards, equal: {limited[name] == conventional[name]}")
        assert limited[name] == conventional[name]

    # the tops, but for the tail's instance
    def without_tail(cards, tail):
        kept = [card for card in cards if not card.endswith(f" {tail}")]
        assert len(kept) == len(cards) - 1, f"no single instance of {tail}"
        return kept

    assert limited["dtcomp"][0] == conventional["dtcomp_conv"][0] == PORTS
    assert (without_tail(limited["dtcomp"][1], TAILS["dtcomp"])
            == without_tail(conventional["dtcomp_conv"][1], TAILS["dtcomp_conv"]))

    # the tails themselves
    def devices(cards):
        return sorted(check_netlist.instance(card)[0] for card in cards)

    assert devices(limited[TAILS["dtcomp"]][1]) == ["XM14", "XM15", "XM5"]
    assert devices(conventional[TAILS["dtcomp_conv"]][1]) == ["XM5"]


# the netlist against the study's core

def flat_devices(blocks, top):
    """[(device, model, [drain, gate, source, body], parameters)] of every kit device under TOP,
    nets by hierarchical name, all lower case."""
    found = []

    def walk(name, prefix, nets_of_pins):
        pins, body = blocks[name]
        for _, card in body:
            label, nets, model, parameters = check_netlist.instance(card)
            mapped = [nets_of_pins.get(net.lower(), prefix + net.lower()) for net in nets]
            if model in blocks:
                inner = [pin.lower() for pin in blocks[model][0]]
                walk(model, f"{prefix}{label.lower()}.", dict(zip(inner, mapped)))
            else:
                found.append((prefix + label.lower(), model, mapped, parameters))

    walk(top, "", {pin.lower(): pin.lower() for pin in blocks[top][0]})
    return found


def core_devices(sizes, tail):
    """The same list of sizing.core's subcircuit, its split supplies on vdd."""
    found = []
    for line in core.subcircuit("core", sizes, tail)[1:-1]:
        assert line.startswith("X"), f"core line '{line}' is not a kit device"
        label, nets, model, parameters = check_netlist.instance(line)
        found.append((label.lower(), model, ["vdd" if net in core.SUPPLIES else net for net in nets], parameters))
    return found


def device_group(label):
    """The device a finger belongs to: xpre.xm3[15] and xm3_16 are both m3, xclk.xck1n and xck1n_1 ck1n."""
    leaf = label.rsplit(".", 1)[-1]
    return re.sub(r"(\[\d+\]|_\d+)$", "", leaf)[1:]


def numeric(value):
    try:
        return float(value)
    except ValueError:
        return None


def circuit_differences(xschem, reference):
    """Where two flat device lists differ, after matching their devices by name and their nets
    by the devices' terminals; the block's pins must match by name."""
    errors = []
    groups = {}
    for side, devices in (("xschem", xschem), ("core", reference)):
        for label, model, nets, parameters in devices:
            groups.setdefault(device_group(label), {"xschem": [], "core": []})[side].append((model, nets, parameters))

    forward, backward = {pin.lower(): pin.lower() for pin in PORTS}, {pin.lower(): pin.lower() for pin in PORTS}
    for group, sides in sorted(groups.items()):
        if len(sides["xschem"]) != len(sides["core"]):
            errors.append(f"{group}: {len(sides['xschem'])} instances in xschem, {len(sides['core'])} in core")
            continue
        for (model, nets, parameters), (core_model, core_nets, core_parameters) in zip(sides["xschem"], sides["core"]):
            if model != core_model:
                errors.append(f"{group}: {model} in xschem, {core_model} in core")
            for key, value in core_parameters.items():
                typed = numeric(parameters.get(key, ""))
                if typed is None or abs(typed - float(value)) > 1e-9:
                    errors.append(f"{group}: {key}={parameters.get(key)} in xschem, {value} in core")
            for key, value in parameters.items():
                if key not in core_parameters and (key.lower() not in KIT_DEFAULTS
                                                   or numeric(value) != KIT_DEFAULTS[key.lower()]):
                    errors.append(f"{group}: {key}={value} in xschem, the kit's default in core")
            for terminal, net, core_net in zip("dgsb", nets, core_nets):
                mapped, back = forward.setdefault(net, core_net), backward.setdefault(core_net, net)
                if mapped != core_net or back != net:
                    errors.append(f"{group}: terminal {terminal} on {net} in xschem, {core_net} in core "
                                  f"({net} is {mapped} in core, {core_net} is {back} in xschem)")
    return errors, forward


def test_the_netlist_is_the_studys_core(netlists, sizes):
    xschem = flat_devices(netlists["dtcomp"], "dtcomp")
    reference = core_devices(sizes, "limited")
    errors, nets = circuit_differences(xschem, reference)
    print(f"{len(xschem)} kit instances in xschem, {len(reference)} in core; nets {nets}")
    assert not errors
    assert len(xschem) == len(reference)


def test_the_conventional_netlist_is_the_studys_core(netlists, sizes):
    errors, _ = circuit_differences(flat_devices(netlists["dtcomp_conv"], "dtcomp_conv"),
                                    core_devices(sizes, "conventional"))
    assert not errors


@pytest.mark.parametrize("change,match", [
    (lambda d: [(l, m, [n[1], n[0], *n[2:]] if l.endswith("xmip") else n, p) for l, m, n, p in d],
     "mip: terminal d"),
    (lambda d: [(l, m, n, dict(p, W="6.5") if l.endswith("xm4[3]") else p) for l, m, n, p in d], "m4: W=6.5"),
    (lambda d: [(l, m, n, p) for l, m, n, p in d if not l.endswith("xm3[0]")], "m3: 15 instances"),
    (lambda d: [(l, m.replace("_lvt", ""), n, p) if l.endswith("xm14") else (l, m, n, p) for l, m, n, p in d],
     "m14: sky130_fd_pr__pfet_01v8 in xschem"),
    (lambda d: [(l, m, [*n[:3], "vss"] if l.endswith("xmxpp") else n, p) for l, m, n, p in d],
     "mxpp: terminal b"),
])
def test_a_changed_circuit_differs_from_the_core(netlists, sizes, change, match):
    # deliberate test bugs: each case changes one device of the flattened xschem netlist
    errors, _ = circuit_differences(change(flat_devices(netlists["dtcomp"], "dtcomp")), core_devices(sizes, "limited"))
    print(errors)
    assert any(match in error for error in errors), errors


def test_a_device_on_the_kits_own_format_differs_from_the_core(tmp_path, sizes):
    folder = copy_schematics(tmp_path / "xschem")
    perimeter = f"{sizes['lrst_w'] + 0.29:.4g}"
    old = f'ps={perimeter} model=pfet_01v8 spiceprefix=X\nformat="{FORMAT}"}}\nN 1480'
    planted(SCHEMATICS / "dtcomp_latch.sch", folder / "dtcomp_latch.sch", old,
            f"ps={perimeter} model=pfet_01v8 spiceprefix=X}}\nN 1480", "MRM without its own format line")
    status, logs = xschem(folder, "dtcomp", tmp_path / "out")
    netlist = tmp_path / "out" / "dtcomp.spice"
    assert not check_netlist.problems(netlist, "dtcomp", PORTS, status, logs)
    blocks = check_netlist.subcircuits(netlist.read_text())
    errors, _ = circuit_differences(flat_devices(blocks, "dtcomp"), core_devices(sizes, "limited"))
    print(errors)
    assert any(error.startswith("mrm: nrd=") for error in errors), errors


def comparison_deck(sizes, netlist, vdd):
    """One clock period of the study's core and of the xschem block side by side, at both signs of Vid."""
    period, edge = core.PERIOD_NS, core.EDGE_PS / 1000
    lines = core.head("tt", "xschem netlist of dtcomp against the sizing study's core, tt")
    lines += core.subcircuit("core_limited", sizes, "limited")
    lines += netlist.splitlines()
    lines += [f"Vdd vdd 0 {vdd}",
              f"Vclk clk 0 pulse(0 {vdd} {period / 2:g}n {edge:g}n {edge:g}n {period / 2 - edge:g}n {period:g}n)"]
    for sign, case in ((1, "p"), (-1, "m")):
        half = sign * VID_MV / 2000
        lines += [f"Vinp{case} inp{case} 0 {core.VCM + half:.6g}", f"Vinn{case} inn{case} 0 {core.VCM - half:.6g}",
                  f"Xcore{case} vdd 0 clk inp{case} inn{case} outp_core{case} outn_core{case} o1p{case} o1m{case} "
                  f"lp{case} lm{case} clkb{case} vdd vdd vdd vdd core_limited",
                  f"Xblock{case} vdd 0 clk inp{case} inn{case} outp_block{case} outn_block{case} dtcomp"]
        for block in ("core", "block"):
            tag = f"{block}{case}"
            lines += [f"Cp{tag} outp_{tag} 0 {core.LOAD_F:g}", f"Cn{tag} outn_{tag} 0 {core.LOAD_F:g}",
                      f"Bdif{tag} dif_{tag} 0 V=abs(v(outp_{tag})-v(outn_{tag}))",
                      f"Bdec{tag} dec_{tag} 0 V=v(outp_{tag})-v(outn_{tag})"]
    lines += [f".tran 5p {period:g}n", ".control", "run"]
    for case in ("p", "m"):
        for block in ("core", "block"):
            tag = f"{block}{case}"
            lines += [f"meas tran delay_{tag}_s trig v(clk) val={vdd / 2:g} rise=1 "
                      f"targ v(dif_{tag}) val={vdd / 2:g} rise=1",
                      f"meas tran dec_{tag}_v find v(dec_{tag}) at={period - 0.1:g}n"]
    lines += ["echo done = 1", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_the_netlist_decides_as_the_core_does_at_tt(sizes):
    _, vdd, _ = spice.corner("tt")
    log = spice.run(RUNS / "tt", comparison_deck(sizes, netlist_text("dtcomp"), vdd))
    assert spice.figure(log, "done") == 1
    for case, sign in (("p", 1), ("m", -1)):
        decided = {block: spice.figure(log, f"dec_{block}{case}_v") for block in ("core", "block")}
        delay = {block: spice.figure(log, f"delay_{block}{case}_s") * 1e9 for block in ("core", "block")}
        print(f"Vid {sign * VID_MV:+g} mV: decisions {decided} V, delays {delay} ns")
        for block in ("core", "block"):
            assert decided[block] * sign > vdd / 2, f"{block} decided {decided[block]:+.3f} V"
        assert abs(delay["block"] - delay["core"]) <= 0.01 * delay["core"]


# the checker

def xschem(folder, cell, out):
    """Netlist FOLDER/CELL.sch as make does; (exit status, logs)."""
    out.mkdir(parents=True, exist_ok=True)
    log, output = out / f"{cell}.log", out / f"{cell}.out"
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(folder / "xschemrc"),
               "--tcl", "set top_is_subckt 1", "-o", str(out), "-N", f"{cell}.spice", "-l", str(log),
               str(folder / f"{cell}.sch")]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=XSCHEM_TIMEOUT_S)
    except FileNotFoundError:
        pytest.fail("xschem is not on PATH")
    except subprocess.TimeoutExpired:
        pytest.fail(f"xschem ran past {XSCHEM_TIMEOUT_S} s on {cell}")
    output.write_text(done.stdout + done.stderr)
    return done.returncode, [log, output]


def copy_schematics(folder):
    folder.mkdir()
    for path in list(SCHEMATICS.glob("*.sch")) + list(SCHEMATICS.glob("*.sym")) + [SCHEMATICS / "xschemrc"]:
        shutil.copy(path, folder)
    return folder


def test_netlisting_a_copy_passes(tmp_path):
    folder = copy_schematics(tmp_path / "xschem")
    status, logs = xschem(folder, "dtcomp", tmp_path / "out")
    found = check_netlist.problems(tmp_path / "out" / "dtcomp.spice", "dtcomp", PORTS, status, logs)
    print(f"copy: exit {status}, {found or 'ok'}")
    assert not found


@pytest.mark.parametrize("schematic,old,new,match", [
    ("dtcomp", "{dtcomp_latch.sym}", "{dtcomp_lach.sym}", "Symbol not found"),
    ("dtcomp_latch", "C {lab_pin.sym} 440 0 0 0 {name=l9 sig_type=std_logic lab=LM}", "",
     "unnamed nets"),
    ("dtcomp_output", "{name=p6 lab=OUTN}", "{name=p6 lab=OUTX}", "xschem exited"),
])
def test_the_checker_fails_on_an_xschem_error(tmp_path, schematic, old, new, match):
    folder = copy_schematics(tmp_path / "xschem")
    planted(SCHEMATICS / f"{schematic}.sch", folder / f"{schematic}.sch", old, new,
            f"{schematic} with '{old}' changed to '{new}'")
    status, logs = xschem(folder, "dtcomp", tmp_path / "out")
    found = check_netlist.problems(tmp_path / "out" / "dtcomp.spice", "dtcomp", PORTS, status, logs)
    print(f"{schematic}: exit {status}, {found}")
    assert any(match in problem for problem in found), found


def test_the_checker_fails_on_a_missing_netlist_or_log(tmp_path):
    found = check_netlist.problems(tmp_path / "dtcomp.spice", "dtcomp", PORTS)
    assert any("no netlist" in problem for problem in found), found
    found = check_netlist.problems(NETLISTS / "dtcomp.spice", "dtcomp", PORTS, logs=[tmp_path / "dtcomp.log"])
    assert any("no xschem log" in problem for problem in found), found


GARBLED = [
    (".subckt dtcomp VDD VSS CLK INP INN OUTP OUTN", ".subckt dtcomp VDD VSS CLK INN INP OUTP OUTN", "has pins"),
    (".subckt dtcomp VDD VSS CLK INP INN OUTP OUTN", ".subckt dtcomp VDD VSS CLK INP INN OUTP", "has pins"),
    (".subckt dtcomp VDD VSS CLK INP INN OUTP OUTN", ".subckt comparator VDD VSS CLK INP INN OUTP OUTN",
     "first subcircuit is comparator"),
    ("xout VDD VSS LP LM OUTP OUTN dtcomp_output\n.ends\n",
     "xout VDD VSS LP LM OUTP OUTN dtcomp_output\n.ends\nxdut VDD VSS CLK INP INN OUTP OUTN dtcomp\n",
     "outside every subcircuit"),
    ("xout VDD VSS LP LM OUTP OUTN dtcomp_output\n.ends\n",
     "xout VDD VSS LP LM OUTP OUTN dtcomp_output\n.ends\n.lib /nokit/models.spice tt\n", "outside every subcircuit"),
    ("xout VDD VSS LP LM OUTP OUTN dtcomp_output\n.ends\n", "xout VDD VSS LP LM OUTP OUTN dtcomp_output\n",
     "inside .subckt dtcomp"),
    ("xout VDD VSS LP LM OUTP OUTN dtcomp_output\n", "xout VDD VSS LP LM OUTP dtcomp_output\n", "has 5 nets"),
    ("xout VDD VSS LP LM OUTP OUTN dtcomp_output\n", "xout VDD VSS LP LM OUTP OUTN dtcomp_outputs\n",
     "neither a kit device"),
    ("xout VDD VSS LP LM OUTP OUTN dtcomp_output\n", "xout VDD VSS LP LM OUTP OUTN dtcomp_output\nR1 OUTP OUTN 1k\n",
     "not a subcircuit instance"),
    ("xout VDD VSS LP LM OUTP OUTN dtcomp_output\n", "*  xout -  dtcomp_output  IS MISSING !!!!\n", "IS MISSING"),
    ("XMIP sp O1M VSS VSS", "XMIP sp O1M VSS", "3 terminals"),
    ("XMRP LP CLKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1",
     "XMRP LP CLKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=2", "nf=2"),
    ("XMRM LM CLKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1",
     "XMRM LM CLKD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 m=2", "m=2"),
    ("XMRM LM CLKD VDD VDD", "XMRM LM CLKD VDD VDD VDD", "5 terminals"),
    (".subckt dtcomp VDD VSS CLK INP INN OUTP OUTN\n", ".ends\n.subckt dtcomp VDD VSS CLK INP INN OUTP OUTN\n",
     ".ends outside a subcircuit"),
    ("XMRP LP CLKD VDD VDD", "XMRP LP net3 VDD VDD", "unnamed nets net3"),
    ("xout VDD VSS LP LM OUTP OUTN dtcomp_output\n", "", "outside dtcomp's hierarchy: dtcomp_output"),
    ("xout VDD VSS LP LM OUTP OUTN dtcomp_output\n.ends\n",
     "xout VDD VSS LP LM OUTP OUTN dtcomp_output\n.ends\n.subckt spare A B\n"
     "XS A B A A sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1\n.ends\n", "outside dtcomp's hierarchy: spare"),
    ("xout VDD VSS LP LM OUTP OUTN dtcomp_output\n.ends\n",
     "xout VDD VSS LP LM OUTP OUTN dtcomp_output\n.ends\n.subckt ping A\nxpong A pong\n.ends\n"
     ".subckt pong A\nxping A ping\n.ends\n", "outside dtcomp's hierarchy: ping pong"),
    (".subckt dtcomp_output VDD VSS LP LM OUTP OUTN\n",
     ".subckt dtcomp_output VDD VSS LP LM OUTP OUTN\n.ends\n.subckt dtcomp_output VDD VSS LP LM OUTP OUTN\n",
     ".subckt dtcomp_output named twice"),
    (".subckt dtcomp_output VDD VSS LP LM OUTP OUTN\n",
     ".subckt DTCOMP_OUTPUT VDD VSS LP LM OUTP OUTN\n.ends\n.subckt dtcomp_output VDD VSS LP LM OUTP OUTN\n",
     ".subckt dtcomp_output named twice"),
]


@pytest.mark.parametrize("old,new,match", GARBLED)
def test_the_checker_fails_on_a_garbled_netlist(tmp_path, old, new, match):
    path = planted(NETLISTS / "dtcomp.spice", tmp_path / "dtcomp.spice", old, new,
                   f"'{old.splitlines()[0]}' changed")
    found = check_netlist.problems(path, "dtcomp", PORTS)
    print(f"'{new.strip()[:50]}': {found}")
    assert any(match in problem for problem in found), found


@pytest.mark.parametrize("text,match", [("", "an empty one"), ("\n\n", "holds no subcircuit"),
                                        ("** sch_path: dtcomp.sch\n* deliberate test bug: comments only\n",
                                         "holds no subcircuit")])
def test_the_checker_fails_on_an_empty_netlist(tmp_path, text, match):
    path = tmp_path / "dtcomp.spice"
    path.write_text(text)
    found = check_netlist.problems(path, "dtcomp", PORTS)
    print(f"{text!r}: {found}")
    assert any(match in problem for problem in found), found


def test_the_checker_exits_one_on_a_refused_netlist_and_zero_on_a_good_one(tmp_path):
    script = [sys.executable, str(SCHEMATICS / "check_netlist.py")]
    good = subprocess.run(script + [str(NETLISTS / "dtcomp.spice"), "dtcomp", *PORTS], capture_output=True, text=True)
    bad = subprocess.run(script + [str(NETLISTS / "dtcomp.spice"), "dtcomp", *PORTS, "--status", "10"],
                         capture_output=True, text=True)
    print(good.stderr + bad.stderr)
    assert good.returncode == 0 and "ok" in good.stderr
    assert bad.returncode == 1 and "xschem exited 10" in bad.stderr
