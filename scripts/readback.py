#!/usr/bin/env python3
# ==============================================================================
# readback.py    Read-back scoreboard and timing figures of the benches
# ==============================================================================

import argparse
import math
import os
import re
import sys

import numpy as np


class ReadbackError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform table
# ------------------------------------------------------------------------------

def vector_name(label):
    label = label.strip().lower()
    if label.endswith("#branch"):
        return "i_" + label[:-len("#branch")]
    match = re.fullmatch(r"([vi])\((.+)\)", label)
    if not match:
        return label
    kind, node = match.groups()
    return node if kind == "v" else "i_" + node


def load(path):
    """Reads an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise ReadbackError(f"{path}: no waveform table")
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0].lower() != "time":
            raise ReadbackError(f"{path}: first line is not a vector header")
        names = [vector_name(label) for label in header]
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(names):
                raise ReadbackError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise ReadbackError(f"{path}:{number}: value is not a number") from None
    if len(rows) < 2:
        raise ReadbackError(f"{path}: fewer than two time points")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ReadbackError(f"{path}: value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ReadbackError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def need(signals, *names):
    missing = [name for name in names if name not in signals]
    if missing:
        raise ReadbackError("missing vectors: " + " ".join(missing))
    return [signals[name] for name in names]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, value, level, direction=0):
    """Interpolated times where value crosses level; direction +1 rising, -1 falling, 0 both."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0 = value[index]
    v1 = value[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, start, stop=math.inf):
    inside = times[(times > start) & (times <= stop)]
    return inside[0] if inside.size else None


def last_within(times, start, stop):
    inside = times[(times > start) & (times <= stop)]
    return inside[-1] if inside.size else None


# ------------------------------------------------------------------------------
# Accesses and scoreboard
# ------------------------------------------------------------------------------

def data_width(signals):
    width = 0
    while f"d{width}" in signals and f"dout{width}" in signals:
        width += 1
    if width == 0:
        raise ReadbackError("no d0/dout0 vectors")
    return width


def accesses(signals, vdd, setup=1e-9):
    """Rising clock edges at which the macro performs an access.

    An access is performed when EN and READY are high and SLEEP low at the
    edge, with RESET_N released. Returns (edge, is_write, address, data)."""
    time, clock, enable, write, ready, sleep, reset = need(
        signals, "time", "clk", "en", "we", "ready", "sleep", "reset_n")
    address_lines = need(signals, "a0", "a1", "a2", "a3")
    width = data_width(signals)
    level = vdd / 2
    edges = crossings(time, clock, level, +1)
    result = []
    for edge in edges:
        before = edge - setup
        if before < time[0]:
            continue

        def bit(vector):
            return float(np.interp(before, time, vector)) > level

        if not (bit(enable) and bit(ready) and not bit(sleep) and bit(reset)):
            continue
        address = sum(bit(line) << index for index, line in enumerate(address_lines))
        data = [bit(signals[f"d{index}"]) for index in range(width)]
        result.append((edge, bit(write), address, data))
    return edges, result


def preload_pattern(name, width, words=16):
    if name is None:
        return {}
    if name == "checkerboard":
        return {word: [bool((word + bit) % 2) for bit in range(width)] for word in range(words)}
    match = re.fullmatch(r"lone:(\d+)", name)
    if match:
        lone = int(match.group(1))
        return {word: [word == lone] * width for word in range(words)}
    raise ReadbackError(f"unknown preload {name!r}")


def scoreboard(signals, vdd, preload=None, sample_before=0.5e-9):
    """Plays the accesses against a model memory and checks every read.

    Read data is sampled just before the next rising edge (or at the end of
    the run). Returns a list of reads: (edge, address, expected, observed, next_edge)."""
    time = signals["time"]
    edges, performed = accesses(signals, vdd)
    width = data_width(signals)
    memory = dict(preload_pattern(preload, width))
    reads = []
    for edge, is_write, address, data in performed:
        if is_write:
            memory[address] = data
            continue
        later = edges[edges > edge + 1e-12]
        next_edge = later[0] if later.size else time[-1]
        at = min(next_edge - sample_before, time[-1])
        observed = [float(np.interp(at, time, signals[f"dout{index}"])) > vdd / 2 for index in range(width)]
        reads.append((edge, address, memory.get(address), observed, next_edge))
    return reads


def final_memory(signals, vdd, preload=None):
    """Contents of the model memory after every performed write."""
    _, performed = accesses(signals, vdd)
    memory = dict(preload_pattern(preload, data_width(signals)))
    for _, is_write, address, data in performed:
        if is_write:
            memory[address] = data
    return memory


def lost_cells(signals, vdd, memory, words=16):
    """Cells whose stored nodes at the end of the run do not hold the model memory.

    A cell holds a 1 when q sits above qb by at least half the supply, and a 0
    the other way round, so a cell left between the two counts as lost."""
    width = data_width(signals)
    lost = 0
    for word in range(words):
        expected = memory.get(word)
        for bit in range(width):
            cell = f"xdut.xcol{bit}.xcell{word}"
            high, low = need(signals, cell + "_q", cell + "_qb")
            held = (high[-1] - low[-1]) / vdd
            if expected is None or (held > 0.5) != expected[bit] or abs(held) < 0.5:
                lost += 1
    return lost


def count_errors(reads):
    if not reads:
        raise ReadbackError("no read was performed")
    errors = 0
    for _, _, expected, observed, _ in reads:
        if expected is None:
            errors += len(observed)
        else:
            errors += sum(e != o for e, o in zip(expected, observed))
    return errors


# ------------------------------------------------------------------------------
# Timing figures
# ------------------------------------------------------------------------------

def valid_time(signals, vdd, edge, next_edge, observed):
    """Time after edge at which every output has made its last move to the read value."""
    time = signals["time"]
    latest = edge
    for index, value in enumerate(observed):
        moves = crossings(time, signals[f"dout{index}"], vdd / 2, +1 if value else -1)
        move = last_within(moves, edge, next_edge)
        if move is not None:
            latest = max(latest, move)
    return latest


def access_ns(signals, vdd, reads):
    """Worst clock-to-valid time over the reads in which an output moved."""
    worst = None
    for edge, _, _, observed, next_edge in reads:
        valid = valid_time(signals, vdd, edge, next_edge, observed)
        if valid > edge:
            worst = valid - edge if worst is None else max(worst, valid - edge)
    if worst is None:
        raise ReadbackError("no output moved in any read")
    return worst * 1e9


def sae_delay_ns(signals, vdd, reads):
    time, sae = need(signals, "time", "xdut.sae")
    rises = crossings(time, sae, vdd / 2, +1)
    delays = []
    for edge, _, _, _, next_edge in reads:
        rise = first_after(rises, edge, next_edge)
        if rise is None:
            raise ReadbackError(f"no sense enable in the read at {edge * 1e9:.2f} ns")
        delays.append(rise - edge)
    if not delays:
        raise ReadbackError("no read was performed")
    return max(delays) * 1e9


def wlen_margin_ns(signals, vdd, performed, period):
    """Least time from the last predecoder move to the wordline enable, over accesses."""
    time = signals["time"]
    lines = need(signals, *[f"xdut.xrow.p{half}{index}" for half in "lh" for index in range(4)])
    enables = {True: need(signals, "xdut.wwlen")[0], False: need(signals, "xdut.rwlen")[0]}
    enable_rises = {write: crossings(time, enable, vdd / 2, +1) for write, enable in enables.items()}
    moves = np.sort(np.concatenate([crossings(time, line, vdd / 2) for line in lines]))
    worst = None
    for edge, is_write, _, _ in performed:
        rise = first_after(enable_rises[is_write], edge, edge + period / 2)
        if rise is None:
            raise ReadbackError(f"no wordline enable at {edge * 1e9:.2f} ns")
        settle = last_within(moves, edge, edge + period / 2)
        if settle is None:
            continue
        margin = rise - settle
        worst = margin if worst is None else min(worst, margin)
    if worst is None:
        raise ReadbackError("the address never changed")
    return worst * 1e9


# ------------------------------------------------------------------------------
# Energy and sleep current
# ------------------------------------------------------------------------------

# Pin, current vector and the sign that makes it the current into the macro.
# A supply source reads negative while it delivers, and vibias is an ammeter
# in series from the bench mirror to the pin, which reads that current positive.
SUPPLIES = (("vdd", "i_vvdd", -1), ("vdda", "i_vvdda", -1), ("ibias", "i_vibias", +1), ("vref", "i_vvref", -1))


def supply_power(signals, names=("vdd", "vdda", "ibias", "vref")):
    """Power drawn by the macro from the named supplies."""
    total = np.zeros_like(signals["time"])
    for node, current, sign in SUPPLIES:
        if node in names:
            voltage, flow = need(signals, node, current)
            total = total + sign * voltage * flow
    return total


def energy(time, power, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, power)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)


def read_energy_pj(signals, reads):
    time = signals["time"]
    power = supply_power(signals)
    cycles = [(edge, next_edge) for edge, _, _, _, next_edge in reads if next_edge > edge]
    if not cycles:
        raise ReadbackError("no complete read cycle")
    return sum(energy(time, power, start, stop) for start, stop in cycles) / len(cycles) * 1e12


def supply_current(signals, start, stop):
    """Average current drawn from VDD, VDDA, VREF and IBIAS between start and stop."""
    time = signals["time"]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ReadbackError("sleep window lies outside the run")
    total = np.zeros_like(time)
    for _, current, sign in SUPPLIES:
        total = total + sign * need(signals, current)[0]
    return energy(time, total, start, stop) / (stop - start)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

def releases(signals, vdd):
    time, sleep = need(signals, "time", "sleep")
    return crossings(time, sleep, vdd / 2, -1)


def wake_ns(signals, vdd, reads):
    """Worst time from a sleep release to the first read's valid data."""
    found = []
    for release in releases(signals, vdd):
        after = [read for read in reads if read[0] > release]
        if not after:
            raise ReadbackError(f"no read after the release at {release * 1e9:.2f} ns")
        edge, _, _, observed, next_edge = after[0]
        found.append(valid_time(signals, vdd, edge, next_edge, observed) - release)
    if not found:
        raise ReadbackError("sleep was never released")
    return max(found) * 1e9


def vcas_settle_ns(signals, vdd, tolerance=0.010):
    """Worst time from BIAS_EN rising to VCAS staying within tolerance of its value at the next SAE.

    The settled value is the last saved point before SAE leaves 10 % of the
    supply, because the amplifiers pull VCAS down as SAE rises and a value
    interpolated across that step would sit inside the kick."""
    time, enable, vcas, sae = need(signals, "time", "xdut.bias_en", "xdut.vcas", "xdut.sae")
    sae_starts = crossings(time, sae, 0.1 * vdd, +1)
    found = []
    for start in crossings(time, enable, vdd / 2, +1):
        fire = first_after(sae_starts, start)
        if fire is None:
            raise ReadbackError(f"no sense enable after bias enable at {start * 1e9:.2f} ns")
        window = (time >= start) & (time < fire)
        if not np.any(window):
            raise ReadbackError(f"no saved point between bias enable and sense enable at {start * 1e9:.2f} ns")
        final = vcas[window][-1]
        outside = time[window][np.abs(vcas[window] - final) > tolerance]
        found.append((outside[-1] if outside.size else start) - start)
    if not found:
        raise ReadbackError("bias was never enabled")
    return max(found) * 1e9


def vddp_release_v(signals, vdd):
    time, vddp = need(signals, "time", "xdut.vddp")
    first = releases(signals, vdd)
    if not first.size:
        raise ReadbackError("sleep was never released")
    return float(np.interp(first[0], time, vddp))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def macro_figures(signals, vdd, period):
    reads = scoreboard(signals, vdd)
    _, performed = accesses(signals, vdd)
    return {
        "errors": count_errors(reads),
        "access_ns": access_ns(signals, vdd, reads),
        "read_energy_pj": read_energy_pj(signals, reads),
        "sae_delay_ns": sae_delay_ns(signals, vdd, reads),
        "wlen_margin_ns": wlen_margin_ns(signals, vdd, performed, period),
    }


def column_figures(signals, vdd, preload):
    return {"errors": count_errors(scoreboard(signals, vdd, preload))}


def retention_figures(signals, vdd, preload, window):
    """Sleep current and wake time are given only when every read was correct and every cell held."""
    reads = scoreboard(signals, vdd, preload)
    figures = {
        "errors": count_errors(reads),
        "lost_cells": lost_cells(signals, vdd, final_memory(signals, vdd, preload)),
        "vddp_release_v": vddp_release_v(signals, vdd),
        "vcas_settle_ns": vcas_settle_ns(signals, vdd),
    }
    if figures["errors"] == 0 and figures["lost_cells"] == 0:
        last = releases(signals, vdd).max()
        figures["sleep_ua"] = supply_current(signals, last - window, last) * 1e6
        figures["wake_ns"] = wake_ns(signals, vdd, reads)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a read-back bench")
    parser.add_argument("bench", choices=("macro", "column", "retention"))
    parser.add_argument("--table", default="readback.txt")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--period", type=float, default=20e-9)
    parser.add_argument("--preload", default=None)
    parser.add_argument("--window", type=float, default=1e-6)
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.table)
    try:
        if not math.isfinite(vdd) or vdd <= 0:
            raise ReadbackError("supply voltage not given")
        signals = load(path)
        if args.bench == "macro":
            figures = macro_figures(signals, vdd, args.period)
        elif args.bench == "column":
            figures = column_figures(signals, vdd, args.preload)
        else:
            figures = retention_figures(signals, vdd, args.preload, args.window)
    except ReadbackError as error:
        print(f"readback: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
