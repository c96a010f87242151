"""Check of an xschem netlist of a block."""

import argparse
import re
import sys
from pathlib import Path

KIT_DEVICES = {f"sky130_fd_pr__{name}" for name in
               ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt")}
ONE = {"m": "1", "mult": "1", "nf": "1"}

# xschem's own reports of a bad schematic; it writes them to its log, not to stderr
TROUBLE = re.compile(r"error|warning|not found|missing|unconnected|undriven|open net", re.IGNORECASE)


def say(text):
    print(f"check_netlist: {text}", file=sys.stderr, flush=True)


def cards(text):
    """The netlist's lines with continuations joined, comments and blank lines dropped."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise ValueError(f"line {number}: a continuation with nothing to continue")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append((number, line.strip()))
    return joined


def subcircuits(text):
    """{name: (pins, [(line number, card)])} in the order of the file; raises ValueError
    on anything outside a subcircuit and on a subcircuit that is not closed."""
    found = {}
    current = None
    for number, card in cards(text):
        words = card.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"line {number}: .subckt {words[1:2]} inside .subckt {current}")
            if len(words) < 2:
                raise ValueError(f"line {number}: a .subckt without a name")

            # SPICE folds the case of names, so DTCOMP and dtcomp are one subcircuit
            if words[1].lower() in {name.lower() for name in found}:
                raise ValueError(f"line {number}: .subckt {words[1]} named twice")
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(f"line {number}: .ends outside a subcircuit")
            current = None
        elif current is None:
            raise ValueError(f"line {number}: '{card[:60]}' stands outside every subcircuit")
        else:
            found[current][1].append((number, card))
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return found


def instance(card):
    """(name, nets, model, {parameter: value}) of an X card; a value may be an expression in quotes or braces."""
    words = re.findall(r"\S+?='[^']*'|\S+?=\{[^}]*\}|\S+", card)
    plain = [word for word in words[1:] if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if not plain:
        raise ValueError(f"'{card[:60]}' names no subcircuit")
    return words[0], plain[:-1], plain[-1], parameters


def xschem_problems(status, logs):
    """xschem's exit status and what its logs report."""
    found = []
    if status != 0:
        found.append(f"xschem exited {status}")
    for log in logs:
        path = Path(log)
        if not path.is_file():
            found.append(f"no xschem log {path}")
            continue
        for line in path.read_text(errors="replace").splitlines():
            if TROUBLE.search(line):
                found.append(f"{path.name}: {line.strip()}")
    return found


def read_netlist(netlist, found):
    """The netlist's text, or None with the reason added to FOUND."""
    path = Path(netlist)
    if not path.is_file() or path.stat().st_size == 0:
        found.append(f"no netlist {path}, or an empty one")
        return None
    text = path.read_text(errors="replace")
    if "IS MISSING" in text:
        found.append("a symbol is missing (xschem wrote 'IS MISSING')")
    return text


def testbench_problems(netlist, blocks, status=0, logs=()):
    """Every reason to refuse NETLIST as a testbench that places every one of BLOCKS at its
    top level and runs one control script."""
    found = xschem_problems(status, logs)
    path = Path(netlist)
    text = read_netlist(path, found)
    if text is None:
        return found
    top = text.split("\n.subckt ")[0]
    try:
        top_cards = cards(top)
    except ValueError as error:
        return found + [f"{path.name}: {error}"]
    placed = set()
    for number, card in top_cards:
        if card[0].lower() == "x":
            placed.add(card.split()[-1])
        if re.search(r"\bnet\d+\b", card, re.IGNORECASE):
            found.append(f"line {number}: '{card[:40]}' has an unnamed net (a pin left open)")
    for block in blocks:
        if block not in placed:
            found.append(f"the testbench places no {block}")
    for keyword in (".control", ".endc"):
        count = sum(1 for _, card in top_cards if card.lower() == keyword)
        if count != 1:
            found.append(f"the testbench has {count} '{keyword}' lines, not one")
    return found


def problems(netlist, cell, ports, status=0, logs=()):
    """Every reason to refuse NETLIST as the block CELL with PORTS, as sentences."""
    found = xschem_problems(status, logs)

    # the file itself
    path = Path(netlist)
    text = read_netlist(path, found)
    if text is None:
        return found
    try:
        blocks = subcircuits(text)
    except ValueError as error:
        return found + [f"{path.name}: {error}"]

    # the block's subcircuit first, pins in order
    if not blocks:
        return found + [f"{path.name} holds no subcircuit"]
    first = next(iter(blocks))
    if first != cell:
        found.append(f"the first subcircuit is {first}, not {cell}")
    if cell in blocks and blocks[cell][0] != list(ports):
        found.append(f".subckt {cell} has pins {' '.join(blocks[cell][0])}, not {' '.join(ports)}")

    # every card an instance of a kit device or of a subcircuit of the file
    uses = {name: set() for name in blocks}
    for name, (_, body) in blocks.items():
        for number, card in body:
            if card[0].lower() != "x":
                found.append(f"line {number}: '{card[:40]}' in {name} is not a subcircuit instance")
                continue
            try:
                label, nets, model, parameters = instance(card)
            except ValueError as error:
                found.append(f"line {number}: {error}")
                continue
            auto = [net for net in nets if re.fullmatch(r"net\d+(\[\d+\])?", net, re.IGNORECASE)]
            if auto:
                found.append(f"line {number}: {label} in {name} has unnamed nets {' '.join(auto)} "
                             f"(a pin left open or a wire without a label)")
            if model in KIT_DEVICES:
                if len(nets) != 4:
                    found.append(f"line {number}: {label} has {len(nets)} terminals, not 4")
                for key, value in ONE.items():
                    if parameters.get(key, "1") != value:
                        found.append(f"line {number}: {label} has {key}={parameters[key]}; "
                                     f"repeat the instance instead")
            elif model in blocks:
                uses[name].add(model)
                if len(nets) != len(blocks[model][0]):
                    found.append(f"line {number}: {label} has {len(nets)} nets, {model} has "
                                 f"{len(blocks[model][0])} pins")
            else:
                found.append(f"line {number}: {label} in {name} is a {model}, which is neither a kit "
                             f"device nor a subcircuit of the netlist")

    # Walk down from the first subcircuit. A pair that places only each other is unused too.
    reached, waiting = {first}, [first]
    while waiting:
        for model in uses[waiting.pop()] - reached:
            reached.add(model)
            waiting.append(model)
    unused = [name for name in blocks if name not in reached]
    if unused:
        found.append(f"subcircuits outside {first}'s hierarchy: {' '.join(unused)}")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("cell", nargs="?", help="the block, or nothing with --testbench")
    parser.add_argument("ports", nargs="*")
    parser.add_argument("--testbench", nargs="+", metavar="BLOCK", help="check a testbench that places these blocks")
    parser.add_argument("--status", type=int, default=0, help="xschem's exit status")
    parser.add_argument("--log", action="append", default=[], help="an xschem log to read")
    options = parser.parse_args()

    if options.testbench:
        if options.cell:
            parser.error("a testbench takes no cell or ports")
        found = testbench_problems(options.netlist, options.testbench, options.status, options.log)
        passed = f"ok, a testbench of {' '.join(options.testbench)}"
    else:
        if not options.cell or not options.ports:
            parser.error("a block needs its cell and ports")
        found = problems(options.netlist, options.cell, options.ports, options.status, options.log)
        passed = f"ok, .subckt {options.cell} {' '.join(options.ports)}"
    for problem in found:
        say(f"{options.netlist}: {problem}")
    if found:
        say(f"{options.netlist}: FAIL")
        sys.exit(1)
    say(f"{options.netlist}: {passed}")


if __name__ == "__main__":
    main()
