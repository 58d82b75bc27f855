#!/usr/bin/env python3
# ==============================================================================
# merge_fingers.py    Kit logic cells with parallel fingers merged
# ==============================================================================

import argparse
import os
import re
import sys

KIT_PREFIX = "sky130_fd_sc_hd__"
PREFIX = "merged_"
SIZES = ("w", "l", "ad", "as", "pd", "ps")

# Cells of the periphery whose drive strength is made of parallel fingers, and
# the replica wordline load: eight nand3_1 whose outputs move together
CELLS = [("inv_4", 1), ("clkinv_8", 1), ("nand2_2", 1), ("nand2_4", 1), ("nor2_4", 1), ("and2_2", 1),
         ("and2_4", 1), ("and2b_4", 1), ("buf_2", 1), ("buf_4", 1), ("nand3_1", 8)]

BANNER = """* ==============================================================================
* {name:<25s}{title}
* ==============================================================================
* Written by scripts/merge_fingers.py from the kit's layout of the cell, as
* extracted by `signoff extract`. Edit the script, not this file.
"""

NOTE = """
* Each group of fingers with the same gate, bulk, size and pair of diffusion
* nets is one finger with the multiplier m, so the simulator evaluates one
* device where the layout holds each finger. The kit's models scale the
* corner threshold shift with the width of a device, so the fingers keep their
* own width rather than becoming one wide device, and mult gives the group
* the mismatch of its whole area. Each merged finger carries the mean
* junction areas and perimeters of its group, so the group's junctions add up
* to the drawn ones, and the wiring capacitors are kept as extracted.
"""

COPIES_NOTE = """
* The {copies} copies have their outputs joined. They switch together, so no
* current flows in the join, and one device of each kind with the multiplier
* {copies} stands for {copies}. Every wiring capacitor is {copies} times the drawn one.
"""


class MergeError(Exception):
    pass


def number(text, name):
    try:
        return float(text)
    except ValueError:
        raise MergeError(f"{name}: unreadable value {text!r}") from None


def read_cell(text, name):
    """(ports, devices, capacitors) of one extracted subcircuit.

    Each device is (d, g, s, b, model, sizes) with sizes in um and um2, and
    each capacitor (a, b, farads)."""
    lines = text.replace("\n+", " ").splitlines()
    ports, devices, capacitors, inside = None, [], [], False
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
        kind = words[0][0].lower()
        if kind == "c" and len(words) == 4:
            capacitors.append((words[1], words[2], number(words[3], name)))
            continue
        if kind != "x" or len(words) < 6:
            raise MergeError(f"{name}: unreadable line {line!r}")
        pairs = [word.split("=", 1) for word in words[6:]]
        if any(len(pair) != 2 for pair in pairs) or sorted(key for key, _ in pairs) != sorted(SIZES):
            raise MergeError(f"{name}: device {words[0]} has sizes {words[6:]}, expected {', '.join(SIZES)}")
        sizes = {key: number(value, name) for key, value in pairs}
        devices.append((*words[1:6], sizes))
    if ports is None:
        raise MergeError(f"no subcircuit {name} in the extracted netlist")
    if not devices:
        raise MergeError(f"{name} holds no device")
    return ports, devices, capacitors


def merge(devices):
    """Groups of parallel fingers as [(d, g, s, b, model, sizes, count)], in first-seen order.

    A group's sizes hold the sums of its fingers' areas and perimeters on the
    side of its first finger's drain and source."""
    groups = {}
    for drain, gate, source, bulk, model, sizes in devices:
        key = (frozenset((drain, source)), gate, bulk, model, round(sizes["w"], 6), round(sizes["l"], 6))
        if key not in groups:
            groups[key] = [drain, gate, source, bulk, model, {"w": sizes["w"], "l": sizes["l"],
                                                             "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}, 0]
        group = groups[key]
        same = drain == group[0]
        group[5]["ad"] += sizes["ad"] if same else sizes["as"]
        group[5]["as"] += sizes["as"] if same else sizes["ad"]
        group[5]["pd"] += sizes["pd"] if same else sizes["ps"]
        group[5]["ps"] += sizes["ps"] if same else sizes["pd"]
        group[6] += 1
    return [tuple(group) for group in groups.values()]


def write_cell(name, ports, devices, capacitors, copies=1):
    merged = merge(devices)
    lines = [f".subckt {name} {' '.join(ports)}",
             f"* {len(devices) * copies} kit devices as {len(merged)}"]
    for index, (drain, gate, source, bulk, model, sizes, count) in enumerate(merged):
        total = count * copies
        each = {key: sizes[key] / count for key in ("ad", "as", "pd", "ps")}
        multiplier = f" mult={total} m={total}" if total > 1 else ""
        lines.append(f"x{index} {drain} {gate} {source} {bulk} {model} w={sizes['w']:.6g} l={sizes['l']:.6g}"
                     f" ad={each['ad']:.6g} as={each['as']:.6g} pd={each['pd']:.6g} ps={each['ps']:.6g}"
                     f"{multiplier}")
    for index, (first, second, farads) in enumerate(capacitors):
        lines.append(f"cw{index} {first} {second} {farads * copies:.6g}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def cell_name(cell, copies):
    return f"{PREFIX}{cell}" + (f"_x{copies}" if copies > 1 else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Kit logic cells with parallel fingers merged")
    parser.add_argument("--extracted", default="build/extracted",
                        help="folder of the kit cells as extracted by signoff extract")
    parser.add_argument("--root", default=".", help="folder to write spice/ into")
    parser.add_argument("--kit-names", action="store_true", help="print the kit cells that are read, and stop")
    args = parser.parse_args(argv)

    if args.kit_names:
        print(" ".join(sorted({KIT_PREFIX + cell for cell, _ in CELLS})))
        return 0
    try:
        os.makedirs(os.path.join(args.root, "spice"), exist_ok=True)
        for cell, copies in CELLS:
            path = os.path.join(args.extracted, f"{KIT_PREFIX}{cell}.spice")
            if not os.path.isfile(path):
                raise MergeError(f"extracted netlist {path} not found")
            with open(path) as handle:
                ports, devices, capacitors = read_cell(handle.read(), KIT_PREFIX + cell)
            name = cell_name(cell, copies)
            if copies > 1:
                title = f"{copies} kit {cell} with joined outputs"
                note = NOTE + COPIES_NOTE.format(copies=copies)
            else:
                title = f"Kit {cell} with merged fingers"
                note = NOTE
            body = BANNER.format(name=f"{name}.spice", title=title) + note + "\n"
            body += write_cell(name, ports, devices, capacitors, copies)
            with open(os.path.join(args.root, "spice", f"{name}.spice"), "w") as handle:
                handle.write(body)
    except MergeError as error:
        print(f"merge_fingers: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
