"""ngspice runs of the sizing study."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "sizing"
RUN_TIMEOUT_S = 600

# The specification's corners, and the two crossings the study adds as information:
# process, vdd in V, temperature in C.
CORNERS = {
    "tt": ("tt", 1.2, 27.0),
    "ss": ("ss", 1.08, 85.0),
    "ff": ("ff", 1.32, -40.0),
}
CROSSINGS = {
    "ss_cold": ("ss", 1.08, -40.0),
    "ff_hot": ("ff", 1.08, 85.0),
}
ALL_CORNERS = {**CORNERS, **CROSSINGS}

DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"]


class SpiceError(RuntimeError):
    """A run that gave no usable figure, or inputs that cannot make one."""


def pdk_root():
    root = os.environ.get("PDK_ROOT", "")
    if not root or not Path(root, "sky130A").is_dir():
        raise SpiceError(f"no sky130A under PDK_ROOT={root!r}")
    return root


def corner(name):
    """(process, vdd, temp) of a corner name."""
    if name not in ALL_CORNERS:
        raise SpiceError(f"corner '{name}' is not one of {sorted(ALL_CORNERS)}")
    return ALL_CORNERS[name]


def device(name):
    """The kit's subcircuit name of a device megro draws, and its polarity."""
    if name not in DEVICES:
        raise SpiceError(f"device '{name}' is not one of {', '.join(DEVICES)}")
    return f"sky130_fd_pr__{name}", name[0]


def library_line(process, mismatch=False):
    section = f"{process}_mm" if mismatch else process
    return f".lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {section}"


def figure(text, name):
    """The number printed as 'name = number' exactly once in ngspice's output."""
    pattern = re.compile(r"^[ \t]*" + re.escape(name) + r"[ \t]*=[ \t]*(.*?)[ \t]*$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise SpiceError(f"no '{name} = ...' line in the output")
    if len(found) > 1:
        raise SpiceError(f"'{name}' printed {len(found)} times")
    # a .meas line may go on with its trig=, targ=, at=, from= and to= points
    text = re.sub(r"(\s+(trig|targ|at|from|to)=\s*[-+0-9.eE]+)+$", "", found[0])
    try:
        value = float(text)
    except ValueError:
        raise SpiceError(f"'{name} = {found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise SpiceError(f"'{name} = {found[0]}' is not finite")
    return value


def figures(text, names):
    return {name: figure(text, name) for name in names}


def run(folder, deck, timeout=RUN_TIMEOUT_S):
    """Run DECK alone in FOLDER, emptied first, on one thread; returns ngspice's output."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited {done.returncode}")
    errors = [line for line in log.splitlines() if re.match(r"\s*(Error|.*could not find a valid modelname)", line)]
    if errors:
        raise SpiceError(f"{folder}: {errors[0].strip()}")
    return log
