#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py    Kit logic cells with parallel fingers merged
# ==============================================================================

import argparse
import os
import re
import sys

KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_PREFIX = "sky130_fd_sc_hd__"
PREFIX = "merged_"

# Cells of the periphery whose drive strength is made of parallel fingers
CELLS = ["inv_4", "clkinv_8", "nand2_2", "nand2_4", "nor2_4", "and2_2", "and2_4", "and2b_4", "buf_2", "buf_4"]

BANNER = """* ==============================================================================
* {name:<25s}{title}
* ==============================================================================
* Written by scripts/merge_fingers.py from the kit's sky130_fd_sc_hd netlist.
* Edit the script, not this file.
"""

NOTE = """
* Each group of fingers with the same gate, bulk, size and pair of diffusion
* nets is one finger with the multiplier m, so the simulator evaluates one
* device where the kit netlist lists each finger. The kit's models scale the
* corner threshold shift with the width of a device, so the fingers keep their
* own width rather than becoming one wide device, and mult gives the group
* the mismatch of its whole area. The kit netlist gives no diffusion areas or
* perimeters, and they stay at zero.
"""


class MergeError(Exception):
    pass


def micrometres(text):
    """Size in um from the kit's notation (650000u and 0.65 are both 0.65 um)."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(u?)", text)
    if not match:
        raise MergeError(f"unreadable size {text!r}")
    value = float(match.group(1))
    return value * 1e-6 if match.group(2) else value


def read_cell(text, name):
    """(ports, devices) of one subcircuit, each device (d, g, s, b, model, w, l)."""
    lines = text.replace("\n+", " ").splitlines()
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports, inside = words[2:], True
            continue
        if not inside:
            continue
        if words[0].lower() == ".ends":
            break
        if not words[0].lower().startswith("x") or len(words) < 6:
            raise MergeError(f"{name}: unreadable line {line!r}")
        sizes = dict(word.split("=", 1) for word in words[6:])
        if set(sizes) != {"w", "l"}:
            raise MergeError(f"{name}: device {words[0]} has sizes {sorted(sizes)}, expected w and l")
        devices.append((*words[1:6], micrometres(sizes["w"]), micrometres(sizes["l"])))
    if ports is None:
        raise MergeError(f"no subcircuit {name} in the kit netlist")
    if not devices:
        raise MergeError(f"{name} holds no device")
    return ports, devices


def merge(devices):
    """Groups of parallel fingers as [(d, g, s, b, model, w, l, count)], in first-seen order."""
    groups = {}
    for drain, gate, source, bulk, model, width, length in devices:
        key = (frozenset((drain, source)), gate, bulk, model, round(width, 6), round(length, 6))
        if key in groups:
            groups[key][7] += 1
        else:
            groups[key] = [drain, gate, source, bulk, model, width, length, 1]
    return [tuple(group) for group in groups.values()]


def write_cell(name, ports, devices):
    merged = merge(devices)
    lines = [f".subckt {PREFIX}{name} {' '.join(ports)}",
             f"* {len(devices)} kit devices as {len(merged)}"]
    for index, (drain, gate, source, bulk, model, width, length, count) in enumerate(merged):
        multiplier = f" mult={count} m={count}" if count > 1 else ""
        lines.append(f"x{index} {drain} {gate} {source} {bulk} {model} w={width:.6g} l={length:.6g}"
                     f" ad=0 as=0 pd=0 ps=0{multiplier}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kit logic cells with parallel fingers merged")
    parser.add_argument("--kit", default=None, help="the kit's sky130_fd_sc_hd spice netlist")
    parser.add_argument("--root", default=".", help="folder to write spice/ into")
    args = parser.parse_args(argv)

    path = args.kit or os.path.join(os.environ.get("PDK_ROOT", ""), KIT_LIBRARY)
    try:
        if not os.path.isfile(path):
            raise MergeError(f"kit netlist {path} not found")
        with open(path) as handle:
            text = handle.read()
        os.makedirs(os.path.join(args.root, "spice"), exist_ok=True)
        for cell in CELLS:
            ports, devices = read_cell(text, KIT_PREFIX + cell)
            name = f"{PREFIX}{cell}.spice"
            body = BANNER.format(name=name, title=f"Kit {cell} with merged fingers") + NOTE + "\n"
            body += write_cell(cell, ports, devices)
            with open(os.path.join(args.root, "spice", name), "w") as handle:
                handle.write(body)
    except MergeError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
