"""The planted faults of the sign-off: each patch applies to the tree as it stands."""

import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
FAULTS = ROOT / "tests" / "faults"
CONFIGS = sorted((ROOT / "signoff").glob("*.toml"))


def entries():
    """Every [[fault]] of the sign-off configurations that names a patch."""
    found = []
    for config in CONFIGS:
        if config.name.endswith(".limits.toml"):
            continue
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            if "patch" in fault:
                found.append((config.name, fault.get("name", fault["patch"]), fault["patch"]))
    return found


def tree_copy(folder):
    """The tracked files of the project, copied into FOLDER."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in listed.decode().split("\0"):
        if name and (ROOT / name).is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, target)
    return folder


def test_each_patch_file_is_an_entry():
    named = {patch for _, _, patch in entries()}
    on_disk = {f"tests/faults/{path.name}" for path in FAULTS.glob("*.patch")}
    assert on_disk <= named, f"patches no entry uses: {sorted(on_disk - named)}"


@pytest.mark.parametrize("config,name,patch", entries())
def test_the_patch_says_what_it_is(config, name, patch):
    first = (ROOT / patch).read_text().splitlines()[0]
    assert re.match(r"Deliberate test bug\b", first), f"{patch} begins: {first}"


@pytest.mark.parametrize("config,name,patch", entries())
def test_the_patch_applies(tmp_path, config, name, patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    folder = tree_copy(tmp_path / "tree")
    print(f"fault {name} of {config}: patch -p1 --dry-run < {patch}", flush=True)
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(ROOT / patch)], cwd=folder,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "FAILED" not in done.stdout and "fuzz" not in done.stdout.lower(), done.stdout


def test_a_patch_against_another_text_fails(tmp_path):
    # deliberate test bug: the halved device's patch on a tree whose schematic it does not match
    folder = tree_copy(tmp_path / "tree")
    schematic = folder / "xschem" / "dtcomp_preamp.sch"
    schematic.write_text(schematic.read_text().replace("W=7.04", "W=7.05"))
    done = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "-i", str(FAULTS / "halve_input_w.patch")],
                          cwd=folder, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
