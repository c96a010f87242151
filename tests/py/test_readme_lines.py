"""The README's example lines against the library's cells."""

import hashlib
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
LIBRARY = ROOT / "build" / "lib"
USER = ROOT / "build"
TIMEOUT_S = 300
USER_CELLS = ["inpair", "tailm", "lat"]
# The block's own build, which the typed block line rewrites and leaves in place
BLOCK_FILES = [USER / "mag" / "dtcomp.mag", USER / "mag" / "dtcomp.json", USER / "spice" / "dtcomp.spice"]


def example_lines():
    """The megro command lines of the README's example session, in order."""
    text = (ROOT / "README.md").read_text()
    session = text[text.index("    package require megro\n"):]
    lines = []
    for line in session.splitlines():
        if not line.startswith("    "):
            break
        lines.append(line.strip())
    return lines


def library_files():
    """{path: sha256} of every file of the library's build."""
    found = {path: hashlib.sha256(path.read_bytes()).hexdigest()
             for folder in ("mag", "spice", "gds") for path in sorted((LIBRARY / folder).glob("*"))}
    if not any(path.name == "lat.mag" for path in found):
        pytest.fail(f"no library cells under {LIBRARY}: run `make gds BLOCK=megro` first")
    return found


def remove_user_cells():
    for name in USER_CELLS:
        for path in (USER / "mag" / f"{name}.mag", USER / "mag" / f"{name}.json", USER / "spice" / f"{name}.spice"):
            path.unlink(missing_ok=True)


def test_the_readme_shows_the_five_lines():
    lines = example_lines()
    print("\n".join(lines))
    assert lines[0] == "package require megro"
    commands = [line.split()[0] for line in lines[1:]]
    assert commands == ["megro::pair", "megro::mirror", "megro::xlatch", "megro::guardring", "megro::block"]


def test_the_example_lines_leave_the_library_alone():
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    before = library_files()
    remove_user_cells()

    # Type the lines in the project's root, where only its .magicrc puts megro on auto_path
    typed = "\n".join(example_lines() + ["quit -noprompt"]) + "\n"
    env = {key: value for key, value in os.environ.items() if key not in ("MEGRO_BUILD", "TCLLIBPATH", "MEGRO_SIZES")}
    print("readme lines: magic in the project's root", flush=True)
    started = time.time()
    try:
        done = subprocess.run(["magic", "-dnull", "-noconsole"], cwd=ROOT, env=env, input=typed,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        pytest.fail(f"magic did not finish the typed lines in {TIMEOUT_S} s")
    output = done.stdout + done.stderr
    print(output[-3000:])

    # The library is as make gds wrote it, and the user's cells and the block stand in build/
    try:
        assert library_files() == before, "a typed line changed the library's cells"
        for name in USER_CELLS:
            assert (USER / "mag" / f"{name}.mag").is_file(), f"{name} was not written under {USER}"
        for path in BLOCK_FILES:
            assert path.is_file(), f"megro::block did not write {path}"
            assert path.stat().st_mtime >= started - 1, f"megro::block left {path} as it was"
        assert not re.search(r"megro::(pair|mirror|xlatch|guardring|block):", output), output[-2000:]
        assert "invalid command name" not in output, output[-2000:]
    finally:
        remove_user_cells()
