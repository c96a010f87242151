"""Model bins of the kit's MOS devices."""

import argparse
import os
import re
from pathlib import Path

DEVICES = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt"]
CORNERS = ["tt", "ss", "ff"]
KEYS = ("lmin", "lmax", "wmin", "wmax")


class BinError(RuntimeError):
    """A model file that holds no usable bin."""


def corner_file(pdk_root, device, corner):
    return Path(pdk_root, "sky130A/libs.ref/sky130_fd_pr/spice", f"sky130_fd_pr__{device}__{corner}.pm3.spice")


def combined_file(pdk_root):
    return Path(pdk_root, "sky130A/libs.tech/combined/continuous/models_fet.spice")


def _number(body, key, where):
    found = re.findall(r"\b" + key + r"\s*=\s*([-+0-9.eE]+)", body)
    if len(found) != 1:
        raise BinError(f"{where}: {key} given {len(found)} times")
    try:
        return float(found[0]) * 1e6
    except ValueError:
        raise BinError(f"{where}: {key} = {found[0]} is not a number") from None


def parse_models(text, model, where):
    """Bins (lmin, lmax, wmin, wmax) in um of every '.model MODEL.N' card in TEXT."""
    text = re.sub(r"\n\*[^\n]*", "", text.lower())
    text = re.sub(r"\n\+", " ", text)
    cards = re.findall(r"^\.model\s+" + re.escape(model.lower()) + r"\.\d+\s+[np]mos\b(.*)$", text, re.MULTILINE)
    if not cards:
        raise BinError(f"{where}: no .model {model}.N card")
    return [tuple(_number(body, key, where) for key in KEYS) for body in cards]


def corner_bins(pdk_root, device, corner):
    path = corner_file(pdk_root, device, corner)
    return parse_models(path.read_text(), f"sky130_fd_pr__{device}__model", path)


def combined_model(text, device):
    """The model name that the combined library's subcircuit of DEVICE instantiates."""
    found = re.search(r"^msky130_fd_pr__" + device + r"\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)",
                      text.lower(), re.MULTILINE)
    if not found:
        raise BinError(f"no device line of sky130_fd_pr__{device} in the combined library")
    return found.group(1)


def combined_bins(pdk_root, device):
    path = combined_file(pdk_root)
    text = path.read_text()
    return parse_models(text, combined_model(text, device), path)


def limits(bins):
    """The least and greatest L and W over BINS."""
    if not bins:
        raise BinError("no bins")
    return {"lmin": min(b[0] for b in bins), "lmax": max(b[1] for b in bins),
            "wmin": min(b[2] for b in bins), "wmax": max(b[3] for b in bins)}


def holes(bins):
    """Cells of the grid of bin edges that no bin holds, as (l0, l1, w0, w1)."""
    ls = sorted({b[0] for b in bins} | {b[1] for b in bins})
    ws = sorted({b[2] for b in bins} | {b[3] for b in bins})
    missing = []
    for l0, l1 in zip(ls, ls[1:]):
        for w0, w1 in zip(ws, ws[1:]):
            l, w = (l0 + l1) / 2, (w0 + w1) / 2
            if not any(b[0] <= l < b[1] and b[2] <= w < b[3] for b in bins):
                missing.append((l0, l1, w0, w1))
    return missing


def kit_limits(pdk_root):
    """device -> {"corner": limits over tt, ss and ff, "combined": limits}."""
    table = {}
    for device in DEVICES:
        per_corner = [limits(corner_bins(pdk_root, device, corner)) for corner in CORNERS]
        if any(entry != per_corner[0] for entry in per_corner):
            raise BinError(f"{device}: the corners' model files differ in their bins")
        table[device] = {"corner": per_corner[0], "combined": limits(combined_bins(pdk_root, device))}
    return table


def main():
    parser = argparse.ArgumentParser(description="print the model bins of the kit's MOS devices, um")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    args = parser.parse_args()
    for device, sets in kit_limits(args.pdk_root).items():
        for name, entry in sets.items():
            print(device, name, " ".join(f"{key} {entry[key]:g}" for key in ("wmin", "wmax", "lmin", "lmax")))


if __name__ == "__main__":
    main()
