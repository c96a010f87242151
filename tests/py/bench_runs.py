"""Bench runs as signoff assembles them"""

import re
from pathlib import Path

import pytest

from sizing import spice
from test_pair_bench import ngspice, pdk_root


def without_cells(path):
    """The netlisted bench PATH without its own copies of the cells, as signoff drops them."""
    path = Path(path)
    if not path.is_file():
        pytest.fail(f"no {path}: run `make netlist` first")
    return re.sub(r"^\.subckt\b.*?^\.ends\b[^\n]*\n?", "", path.read_text(),
                  flags=re.MULTILINE | re.DOTALL | re.IGNORECASE)


def run(folder, title, cells, text, corner, parameters):
    """A title, the kit's models at CORNER, its temperature, vdd and PARAMETERS, the cells,
    then the bench's TEXT, run in FOLDER; ngspice's output, or why it failed."""
    process, vdd, temp = spice.corner(corner)
    values = " ".join(f"{name}={value:g}" for name, value in dict(parameters, vdd=vdd).items())
    head = (f"* {title}\n"
            f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
            f".temp {temp}\n.param {values}\n")
    try:
        return ngspice(folder, head + cells + text)
    except AssertionError as error:
        return f"ngspice failed: {error}"
