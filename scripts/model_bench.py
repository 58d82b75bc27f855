#!/usr/bin/env python3
# ==============================================================================
# model_bench.py    Block runs, block table and bitline model figures
# ==============================================================================

import argparse
import concurrent.futures
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitline_model  # noqa: E402
import readback  # noqa: E402


class BenchError(Exception):
    pass


ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
COLUMN_BENCH = ROOT / "benches" / "column.sp"
SAE_SPREAD = DECKS / "sae_spread.sp"

RUNS_AT_ONCE = 2
GRID_POINTS = 41
WL_POINTS = 21
LEAKING_CELLS = 15
MISMATCH_CELLS = 32
MISMATCH_SEED = 1
SPREAD_SEED = 1
SPREAD_COPIES = 12
AC_FREQUENCY = 1e6
NOISE_LOW = 1e3
NOISE_PER_DECADE = 20
HOLD_OHMS = 1e3
CUT_STEP = "0.5n"
CUT_CYCLES = 3
CURRENT_FLOOR = 1e-15

# The column bench reads the held word 0 at its edge near 30 ns and the
# discharging word 1 at its edge near 50 ns.
HELD_READ = 29e-9
FALL_READ = 49e-9
WAVE_VECTORS = ("v(clk)", "v(rwl1)", "v(sae)", "v(dout0)", "v(xcol.rbl)", "v(xcol.refn)",
                "v(xcol.hi_n)", "v(xcol.lo_n)")

# Share of each pair's threshold difference that reaches the input, measured
# by shifting one device (design note on the offset sizing, section 6).
OFFSET_PAIRS = (("xmin_hi", "xmin_lo", 0.98),
                ("xmn_hi", "xmn_lo", 0.56),
                ("xmp_hi", "xmp_lo", 0.02))

NOISE_SOURCE = (".noise estimate: amplifier at SAE high with both inputs at REFN and its outputs held "
                "near VDDP, input-referred density weighted by the integration window")
OFFSET_SOURCE = ("kit threshold mismatch through the sizing equation: input pair, latch NMOS x0.56, "
                 "latch PMOS x0.02, no beta term")


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

def settings_from(environment):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDDA")
    missing = [name for name in names if not environment.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + " ".join(missing) + " unset")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
        vdda = float(environment["SIGNOFF_VDDA"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_VDDA is not a number") from None
    return {"dir": Path(environment["SIGNOFF_DIR"]), "header": Path(environment["SIGNOFF_HEADER"]),
            "netlist": Path(environment["SIGNOFF_NETLIST"]), "corner": environment["SIGNOFF_CORNER"],
            "vdd": vdd, "vdda": vdda}


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fill(template, values, name):
    text = template
    for key, value in values.items():
        mark = f"@{key}@"
        if mark not in text:
            raise BenchError(f"{name}: no {mark} in the template")
        text = text.replace(mark, str(value))
    left = sorted(set(re.findall(r"@\w+@", text)))
    if left:
        raise BenchError(f"{name}: {' '.join(left)} left unfilled")
    return text


def template(name):
    path = DECKS / name
    if not path.is_file():
        raise BenchError(f"no deck {path.relative_to(ROOT)}")
    return path.read_text()


def resolve_includes(text, folder, root=ROOT):
    """Relative .include paths made whole, looked up beside the deck first, as signoff does."""
    def whole(match):
        name = match[2].replace("$ROOT", str(root)).replace("${ROOT}", str(root))
        if os.path.isabs(name):
            return f"{match[1]}{name}"
        for place in (Path(folder) / name, Path(root) / name):
            if place.is_file():
                return f"{match[1]}{place}"
        raise BenchError(f"include {name} not found")
    return re.sub(r"""(?im)^(\.inc\w*\s+)['"]?([^'"\s]+)['"]?""", whole, text)


def split_title(text, name):
    lines = text.split("\n")
    if not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError(f"{name}: first line is not a title")
    return lines[0], "\n".join(lines[1:])


def one_substitution(pattern, replacement, text, what):
    result, count = re.subn(pattern, replacement, text)
    if count != 1:
        raise BenchError(f"column bench: {what} found {count} times, not once")
    return result


def cut_column_bench(text, header, netlist, folder, wave, cycles=CUT_CYCLES):
    """The column bench cut to its first reads, with the waveform that the table needs."""
    title, body = split_title(text, "column bench")
    body = resolve_includes(body, folder)
    # The cut is short, so it keeps the 0.5 ns largest step that the model's
    # figures were checked with, where the whole bench takes 2 ns.
    body = one_substitution(r"(?m)^\.tran\s+\S+\s+\{\s*tedge\s*\+\s*\d+\s*\*\s*tck\s*\}[ \t]*$",
                            f".tran {CUT_STEP} {{tedge + {cycles}*tck}}", body, "'.tran STEP {tedge + N*tck}'")
    saved = re.search(r"(?m)^\.save\b.*(?:\n\+.*)*", body)
    if not saved or len(re.findall(r"(?m)^\.save\b", body)) != 1:
        raise BenchError("column bench: no single .save card")
    added = [vector for vector in WAVE_VECTORS if vector.lower() not in saved[0].lower()]
    extra = "\n.save " + " ".join(added) if added else ""

    # The output latch starts cleared, so the held read raises DOUT at every
    # corner. At sf the operating point left it set, and that read gave no edge.
    if len(re.findall(r"(?m)^xcol\s+q\s+qb\b", body)) != 1:
        raise BenchError("column bench: no single 'xcol q qb' instance")
    extra += "\n.ic v(q)=0 v(qb)={vdd}"
    body = body[:saved.end()] + extra + body[saved.end():]

    body = one_substitution(r"(?m)^\.control[ \t]*$", ".control\nset num_threads=1", body, "'.control'")
    body = one_substitution(r"(?m)^quit[ \t]*$",
                            f"set wr_singlescale\nset wr_vecnames\nwrdata {wave} {' '.join(WAVE_VECTORS)}\nquit",
                            body, "'quit'")
    return f'{title}\n.include "{header}"\n.include "{netlist}"\n{body}'


def seeded_deck(text, header, netlist, folder, seed, name):
    """A plain bench deck with the kit's mismatch on and its own seed."""
    title, body = split_title(text, name)
    body = resolve_includes(body, folder)
    body, count = re.subn(r"(?m)^\.control[ \t]*$", ".control\nset num_threads=1", body)
    if count != 1:
        raise BenchError(f"{name}: no single .control block")
    # ngspice keeps the first seed option, so this one stands ahead of the header's
    return (f'{title}\n.option seed={seed}\n.include "{header}"\n.param MC_MM_SWITCH=1\n'
            f'.include "{netlist}"\n{body}')


def subcircuit(netlist, name):
    """(ports, device lines) of a .subckt, continuation lines joined."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s(.*?)^\.ends", netlist)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    lines = match[1].replace("\n+", " ").split("\n")
    ports = lines[0].split()
    return ports, [line for line in lines[1:] if line.strip() and not line.lstrip().startswith("*")]


def bias_instance(netlist):
    """The bias block with IBIAS and VCAS on named nets, enabled, boost off."""
    ports, _ = subcircuit(netlist, "bias")
    nets = {"vcas": "vcas", "ibias": "ibias", "bias_en": "vddp", "boost": "low", "vddp": "vddp", "vss": "0"}
    for needed in ("vcas", "ibias", "vddp", "vss"):
        if needed not in [port.lower() for port in ports]:
            raise BenchError(f"bias has no port {needed}")
    return "xbias " + " ".join(nets.get(port.lower(), f"bias_{port.lower()}") for port in ports) + " bias"


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|"
                        r"\bfailed!?\s*$|no such vector|is not a valid|^undefined parameter|"
                        r"unable to open|too (few|many) parameters", re.I)


def spice_errors(text):
    return [line.strip() for line in text.split("\n") if ERROR_LINE.search(line)]


CPU_SECONDS = {}


def simulate(folder, name, deck):
    """Runs one deck in batch mode and returns its standard output."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    log, errors = path.with_suffix(".log"), path.with_suffix(".err")
    with open(log, "w") as out, open(errors, "w") as err:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=err)
        _, status, usage = os.wait4(process.pid, 0)
    CPU_SECONDS[name] = usage.ru_utime + usage.ru_stime
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    problems = spice_errors(text + "\n" + errors.read_text(errors="replace"))
    if code != 0 or problems:
        reason = problems[0] if problems else f"exit code {code}"
        raise BenchError(f"{name}: ngspice: {reason}; see {log}")
    return text


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed_values(text):
    """{name: value} of the 'name = number' lines that print and meas write."""
    found = {}
    for match in re.finditer(rf"(?m)^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", text):
        word = match[2]
        found[match[1].lower()] = float(word) if re.fullmatch(NUMBER, word) else math.nan
    return found


def need_values(values, names, where):
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{where}: no {' '.join(missing)} printed")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{where}: {' '.join(bad)} is not a finite number")
    return [values[name] for name in names]


def tagged_rows(text, tag, width, count=None):
    """Rows of numbers echoed behind a tag; a garbled or missing row is an error."""
    rows = []
    for line in text.split("\n"):
        words = line.split()
        if tag not in line:
            continue
        if not words or words[0] != tag or len(words) != width + 1:
            raise BenchError(f"garbled line: {line.strip()[:80]}")
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise BenchError(f"garbled line: {line.strip()[:80]}") from None
        if not all(map(math.isfinite, row)):
            raise BenchError(f"non-finite value: {line.strip()[:80]}")
        rows.append(row)
    if not rows or count is not None and len(rows) != count:
        raise BenchError(f"{len(rows)} {tag} lines, {count or 'some'} expected")
    return np.array(rows)


# ------------------------------------------------------------------------------
# Column read timing
# ------------------------------------------------------------------------------

def first_crossing(time, value, level, direction, after, what):
    found = readback.first_after(readback.crossings(time, value, level, direction), after)
    if found is None:
        raise BenchError(f"column read: {what} not found after {after * 1e9:.3g} ns")
    return float(found)


def read_timing(signals, vdd):
    """Times and levels of the two reads of the cut column bench, in SI units."""
    try:
        time, clock, wordline, sae, dout, rbl, refn, high, low = readback.need(
            signals, "time", "clk", "rwl1", "sae", "dout0", "xcol.rbl", "xcol.refn", "xcol.hi_n", "xcol.lo_n")
    except readback.ReadbackError as error:
        raise BenchError(f"column read: {error}") from None
    half = vdd / 2

    clock_edge = first_crossing(time, clock, half, +1, FALL_READ, "CLK rise")
    wordline_start = first_crossing(time, wordline, 0.1 * vdd, +1, clock_edge, "wordline 10 %")
    wordline_half = first_crossing(time, wordline, half, +1, clock_edge, "wordline 50 %")
    wordline_end = first_crossing(time, wordline, 0.9 * vdd, +1, clock_edge, "wordline 90 %")
    sae_fall = first_crossing(time, sae, half, +1, wordline_half, "SAE rise")
    dout_fall = first_crossing(time, dout, half, 0, sae_fall, "DOUT edge")
    sae_held = first_crossing(time, sae, half, +1, HELD_READ, "held-read SAE rise")
    dout_held = first_crossing(time, dout, half, 0, sae_held, "held-read DOUT edge")
    if not sae_held < dout_held < clock_edge:
        raise BenchError("column read: held-read DOUT does not change before the next read")

    # integration ends once either output has fallen a tenth of the supply
    falls = [readback.first_after(readback.crossings(time, output, 0.9 * vdd, -1), sae_fall)
             for output in (high, low)]
    falls = [float(fall) for fall in falls if fall is not None and fall < sae_fall + 5e-9]
    if not falls:
        raise BenchError("column read: neither amplifier output falls after SAE")

    # REFN against the discharging RBL between the wordline's start and SAE
    window = (time >= wordline_start) & (time <= sae_fall)
    refn_start = float(np.interp(wordline_start, time, refn))
    return {
        "droop_rbl": rbl[window],
        "droop": refn_start - refn[window],
        "vddp": float(np.interp(wordline_start, time, rbl)),
        "refn": refn_start,
        "t_wl_rise": wordline_end - wordline_start,
        "t_clk_wl": wordline_half - clock_edge,
        "t_wl_sae": sae_fall - wordline_half,
        "t_sae_dout": max(dout_fall - sae_fall, dout_held - sae_held),
        "t_integration": min(falls) - sae_fall,
    }


def column_read(settings):
    folder = settings["dir"]
    deck = cut_column_bench(COLUMN_BENCH.read_text(), settings["header"], settings["netlist"],
                            COLUMN_BENCH.parent, "column_read_wave.txt")
    text = simulate(folder, "column_read", deck)
    rbl_held, rbl_fall, refn_fall, kick_mv, wl_sae_ns = need_values(
        printed_values(text), ("rbl_held", "rbl_fall", "refn_fall", "kick_mv", "wl_sae_ns"), "column_read")
    try:
        signals = readback.load(folder / "column_read_wave.txt")
    except readback.ReadbackError as error:
        raise BenchError(f"column_read: {error}") from None
    read = read_timing(signals, settings["vdd"])
    if abs(read["t_wl_sae"] * 1e9 - wl_sae_ns) > 0.01:
        raise BenchError(f"column_read: wordline to SAE {read['t_wl_sae'] * 1e9:.3f} ns from the waveform, "
                         f"{wl_sae_ns:.3f} ns printed by the bench")
    read["kick"] = abs(kick_mv) / 1e3
    read["transistor"] = {"t_wl_sae": read["t_wl_sae"], "rbl_fall_at_sae": rbl_fall,
                          "rbl_held_at_sae": rbl_held, "refn_at_sae": refn_fall}
    return read


# ------------------------------------------------------------------------------
# Cell currents
# ------------------------------------------------------------------------------

def droop_curve(levels, rbl, droop):
    """REFN's fall below its sampled level at each bitline level of the grid.

    Only the points where RBL reaches a new low count, so the curve is single
    valued. Above the highest of them the fall is that point's, below the
    lowest it stays at the last one.
    """
    rbl = np.asarray(rbl, dtype=float)
    droop = np.asarray(droop, dtype=float)
    if rbl.size < 3 or rbl.size != droop.size or not np.all(np.isfinite(rbl)) or not np.all(np.isfinite(droop)):
        raise BenchError("column read: too few or bad REFN points between the wordline and SAE")
    lowest = np.minimum.accumulate(rbl)
    keep = np.concatenate(([True], lowest[1:] < lowest[:-1]))
    rbl, droop = rbl[keep][::-1], droop[keep][::-1]
    if rbl.size < 3:
        raise BenchError("column read: RBL does not fall between the wordline and SAE")
    return np.interp(levels, rbl, droop)


def grid(top, points=GRID_POINTS):
    return np.linspace(0.0, top, points)


def cell_currents(rows, top, vdda, points=GRID_POINTS):
    """i_cell, i_held and the worse of the two idle states from the cell_point rows."""
    if rows.shape != (points, 7):
        raise BenchError(f"cell curves: {rows.shape[0]} points of {points}")
    if np.max(np.abs(rows[:, 0] - grid(top, points))) > 1e-4 * top:
        raise BenchError("cell curves: bitline levels are not the grid")
    if np.any(rows[:, 5] < 0.5 * vdda) or np.any(rows[:, 6] < 0.5 * vdda):
        raise BenchError("cell curves: a cell lost its stored value")
    currents = np.where(np.abs(rows[:, 1:5]) < CURRENT_FLOOR, 0.0, rows[:, 1:5])
    fall, held, leak_one, leak_zero = currents.T
    if np.any(fall < 0) or fall[-1] <= 0:
        raise BenchError("cell curves: read current flows into RBL")
    leak = leak_one if leak_one[-1] >= leak_zero[-1] else leak_zero
    return fall, held, leak


def wordline_drive(rows, top, vdda, points=WL_POINTS):
    """Read current against the wordline level, relative to the current with the wordline at top."""
    if rows.shape != (points, 3):
        raise BenchError(f"wordline drive: {rows.shape[0]} points of {points}")
    if np.max(np.abs(rows[:, 0] - grid(top, points))) > 1e-4 * top:
        raise BenchError("wordline drive: wordline levels are not the grid")
    if np.any(rows[:, 2] < 0.5 * vdda):
        raise BenchError("wordline drive: the cell lost its stored value")
    current = rows[:, 1]
    if current[-1] <= 0:
        raise BenchError("wordline drive: no read current with the wordline high")
    drive = current / current[-1]
    if np.any(drive < -1e-3):
        raise BenchError("wordline drive: read current flows into RBL")
    return np.clip(drive, 0.0, None)


def cell_curves(settings, top, refn):
    deck = fill(template("cell_curves.sp"), {"header": settings["header"], "netlist": settings["netlist"],
                                              "points": GRID_POINTS, "wl_points": WL_POINTS,
                                              "top": f"{top:.6f}", "refn": f"{refn:.6f}"}, "cell_curves")
    text = simulate(settings["dir"], "cell_curves", deck)
    fall, held, leak = cell_currents(tagged_rows(text, "cell_point", 7, GRID_POINTS), top, settings["vdda"])
    drive = wordline_drive(tagged_rows(text, "drive_point", 3, WL_POINTS), top, settings["vdda"])
    return fall, held, leak, drive


def relative_sigma(rows, vdda, count=MISMATCH_CELLS):
    if rows.shape != (count, 3):
        raise BenchError(f"cell mismatch: {rows.shape[0]} cells of {count}")
    if np.any(rows[:, 2] < 0.5 * vdda):
        raise BenchError("cell mismatch: a cell lost its stored value")
    current = rows[:, 1]
    if np.any(current <= 0):
        raise BenchError("cell mismatch: read current flows into RBL")
    sigma = float(np.std(current, ddof=1) / np.mean(current))
    if sigma < 1e-6:
        raise BenchError("cell mismatch: every cell reads the same, mismatch is off")
    return sigma


def cell_mismatch(settings, level):
    deck = fill(template("cell_mismatch.sp"), {"seed": MISMATCH_SEED, "header": settings["header"],
                                                "netlist": settings["netlist"], "level": f"{level:.6f}"},
                "cell_mismatch")
    text = simulate(settings["dir"], "cell_mismatch", deck)
    return relative_sigma(tagged_rows(text, "cell_sample", 3, MISMATCH_CELLS), settings["vdda"])


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

def capacitance(imaginary, frequency=AC_FREQUENCY):
    """Capacitance from the imaginary branch current of a 1 V AC probe source."""
    return -np.asarray(imaginary, dtype=float) / (2 * math.pi * frequency)


def capacitance_curves(text, top, vdda, points=GRID_POINTS):
    state = tagged_rows(text, "column_state", 1, 1)
    if state[0, 0] < 0.5 * vdda:
        raise BenchError("capacitance: the column does not hold its pattern")
    curves = []
    for tag in ("rbl_point", "refn_point"):
        rows = tagged_rows(text, tag, 2, points)
        if np.max(np.abs(rows[:, 0] - grid(top, points))) > 1e-4 * top:
            raise BenchError(f"capacitance: {tag} levels are not the grid")
        value = capacitance(rows[:, 1])
        if np.any(value < 1e-15):
            raise BenchError(f"capacitance: {tag} below 1 fF, the probe missed the column's node")
        curves.append(value)
    return curves


def column_capacitance(settings, top, refn, netlist_text):
    deck = fill(template("capacitance.sp"), {"header": settings["header"], "netlist": settings["netlist"],
                                              "bias": bias_instance(netlist_text), "points": GRID_POINTS,
                                              "top": f"{top:.6f}", "refn": f"{refn:.6f}",
                                              "frequency": f"{AC_FREQUENCY:g}"}, "capacitance")
    text = simulate(settings["dir"], "capacitance", deck)
    return capacitance_curves(text, top, settings["vdda"])


# ------------------------------------------------------------------------------
# Amplifier noise
# ------------------------------------------------------------------------------

def window_noise(frequency, density, window, low=NOISE_LOW, per_decade=2000):
    """rms of an input-referred density (V/sqrt(Hz)) seen through a boxcar window of length window (s)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise BenchError("noise: frequencies are not a rising sweep")
    if np.any(density <= 0):
        raise BenchError("noise: density is not positive")
    if window <= 0:
        raise BenchError("noise: integration window is not positive")
    high = 100 / window
    if frequency[0] > low or frequency[-1] < high:
        raise BenchError(f"noise: sweep does not cover {low:g} to {high:g} Hz")
    decades = math.log10(high / low)
    points = np.logspace(math.log10(low), math.log10(high), int(decades * per_decade) + 1)
    power = np.exp(np.interp(np.log(points), np.log(frequency), 2 * np.log(density)))
    weight = np.sinc(points * window) ** 2
    return math.sqrt(float(np.trapezoid(power * weight, points)))


def amplifier_noise(settings, level, window, netlist_text):
    high = 10 ** math.ceil(math.log10(100 / window))
    deck = fill(template("amp_noise.sp"), {"header": settings["header"], "netlist": settings["netlist"],
                                            "bias": bias_instance(netlist_text), "level": f"{level:.6f}",
                                            "hold": f"{HOLD_OHMS:g}", "per_decade": NOISE_PER_DECADE,
                                            "low": f"{NOISE_LOW:g}", "high": f"{high:g}"}, "amp_noise")
    deck = resolve_includes(deck, DECKS)
    text = simulate(settings["dir"], "amp_noise", deck)
    balance, drop = tagged_rows(text, "amp_state", 2, 1)[0]
    if abs(balance) > 1e-3:
        raise BenchError(f"noise: outputs {balance * 1e3:.3g} mV apart, the latch has tipped")
    if drop < 1e-6 * HOLD_OHMS:
        raise BenchError("noise: no current in the outputs, the pair is off")
    rows = tagged_rows(text, "noise_point", 2)
    return window_noise(rows[:, 0], rows[:, 1], window)


# ------------------------------------------------------------------------------
# Sense offset from the kit's mismatch coefficients
# ------------------------------------------------------------------------------

class KitNames(dict):
    """Names of a kit expression: what the subcircuit defines, evaluated on demand, else zero."""

    def __init__(self, assignments, known):
        super().__init__(known)
        self.assignments = assignments
        self.busy = set()

    def __missing__(self, name):
        if name in self.assignments and name not in self.busy:
            self.busy.add(name)
            value = evaluate(self.assignments[name], self)
            self.busy.discard(name)
            self[name] = value
            return value
        return 0.0


def evaluate(expression, names):
    try:
        return float(eval(expression.lower(), {"__builtins__": {}}, names))
    except (SyntaxError, TypeError, ZeroDivisionError, ValueError, NameError, OverflowError) as error:
        raise BenchError(f"kit expression {expression[:60]}: {error}") from None


def threshold_sigma(models, coefficients, model, width, length, mult=1):
    """Per-device threshold sigma (V) that the kit's mismatch draw gives one device."""
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(model)}\s.*?^\.ends", models)
    if not match:
        raise BenchError(f"kit has no subcircuit {model}")
    assignments = {name.lower(): text for name, text in re.findall(r"(?m)^\+\s*(\w+)\s*=\s*\{([^}]*)\}", match[0])}
    if "delvto" not in assignments:
        raise BenchError(f"kit {model} has no delvto")

    def shift(draw):
        known = {"w": width, "l": length, "mult": mult, "nf": 1.0, "mismatch_factor": 1.0, "mc_mm_switch": 1.0,
                 "sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp,
                 "agauss": lambda *_: draw}
        known.update(coefficients)
        return evaluate(assignments["delvto"], KitNames(assignments, known))

    sigma = shift(1.0) - shift(0.0)
    if sigma <= 0:
        raise BenchError(f"kit {model}: mismatch draw moves no threshold")
    return sigma


def device_sizes(lines, name):
    for line in lines:
        words = line.split()
        if words[0].lower() == name:
            values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", line.lower()))
            try:
                return words[5].lower(), float(values["w"]), float(values["l"]), float(values.get("mult", 1))
            except (KeyError, ValueError, IndexError):
                raise BenchError(f"sense_amp {name}: no w and l") from None
    raise BenchError(f"sense_amp has no device {name}")


def offset_sigma(netlist_text, models, coefficients, pairs=OFFSET_PAIRS):
    _, lines = subcircuit(netlist_text, "sense_amp")
    total = 0.0
    for first, second, weight in pairs:
        pair = math.hypot(*(threshold_sigma(models, coefficients, *device_sizes(lines, name))
                            for name in (first, second)))
        total += (weight * pair) ** 2
    return math.sqrt(total)


def kit_mismatch(header_text):
    """(models_fet.spice text, {coefficient: value}) of the kit files that the header loads."""
    paths = re.findall(r"(?im)^\.include\s+['\"]?([^'\"\s]+)", header_text)
    found = {}
    for part in ("models_fet.spice", "models_global.spice"):
        chosen = [path for path in paths if path.endswith(part)]
        if not chosen or not os.path.isfile(chosen[0]):
            raise BenchError(f"the header loads no {part}")
        found[part] = Path(chosen[0]).read_text(errors="replace")
    coefficients = {name.lower(): float(value) for name, value in
                    re.findall(rf"(?m)(sw_mm_vth0_\w+)\s*=\s*({NUMBER})", found["models_global.spice"])}
    if not coefficients:
        raise BenchError("models_global.spice holds no threshold mismatch coefficient")
    return found["models_fet.spice"], coefficients


# ------------------------------------------------------------------------------
# SAE window samples
# ------------------------------------------------------------------------------

COPY_LINE = re.compile(rf"^copy\s+(\d+)\s+clkb_sae_ns\s+({NUMBER})\s+clk_sae_ns\s+({NUMBER})\s*$", re.M)


def copy_times(text, count=SPREAD_COPIES):
    """(clkb to SAE, CLK to SAE) in s of every copy that the spread deck echoes."""
    rows = {}
    for match in COPY_LINE.finditer(text):
        index = int(match[1])
        if index in rows:
            raise BenchError(f"sae_spread: copy {index} printed twice")
        rows[index] = (float(match[2]) * 1e-9, float(match[3]) * 1e-9)
    if sorted(rows) != list(range(1, count + 1)):
        raise BenchError(f"sae_spread: {len(rows)} of {count} copies timed")
    values = np.array([rows[index] for index in sorted(rows)])
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("sae_spread: a copy's SAE time is not a positive number")
    return values[:, 0], values[:, 1]


def sae_copies(settings):
    deck = seeded_deck(SAE_SPREAD.read_text(), settings["header"], settings["netlist"], SAE_SPREAD.parent,
                       SPREAD_SEED, "sae_spread")
    return copy_times(simulate(settings["dir"], "sae_spread", deck))


def spread(samples, what):
    values = np.asarray(samples, dtype=float)
    if values.size < 2:
        raise BenchError(f"{what}: fewer than two samples")
    sigma = float(np.std(values, ddof=1))
    if sigma <= 0:
        raise BenchError(f"{what}: every sample gave the same, mismatch is off")
    return sigma


# ------------------------------------------------------------------------------
# Table and figures
# ------------------------------------------------------------------------------

def block_numbers(table, extra):
    v = np.asarray(table["v"])
    at_refn = float(np.interp(table["refn"], v, table["i_cell"]))
    return {
        "vddp_v": table["vddp"],
        "refn_v": table["refn"],
        "kick_mv": table["kick"] * 1e3,
        "i_cell_ua_at_refn": at_refn * 1e6,
        "i_held_na_at_vddp": float(np.interp(table["vddp"], v, table["i_held"])) * 1e9,
        "i_leak_na_at_vddp": float(np.interp(table["vddp"], v, table["i_leak"])) * 1e9,
        "c_rbl_ff_at_vddp": float(np.interp(table["vddp"], v, table["c_rbl"])) * 1e15,
        "c_rbl_ff_at_zero": float(table["c_rbl"][0]) * 1e15,
        "refn_droop_mv_at_refn": float(np.interp(table["refn"], v, table["refn_droop"])) * 1e3,
        "c_refn_ff_at_refn": float(np.interp(table["refn"], v, table["c_refn"])) * 1e15,
        "i_cell_sigma_pct": table["i_cell_sigma_rel"] * 100,
        "t_wl_rise_ns": table["t_wl_rise"] * 1e9,
        "t_clk_wl_ns": table["t_clk_wl"] * 1e9,
        "t_wl_sae_ns": table["t_wl_sae"] * 1e9,
        "t_sae_dout_ns": table["t_sae_dout"] * 1e9,
        "t_wl_sae_sigma_ns": table["t_wl_sae_sigma"] * 1e9,
        "t_clk_sae_sigma_ns": table["t_clk_sae_sigma"] * 1e9,
        "offset_sigma_mv": table["offset_sigma"] * 1e3,
        "noise_sigma_mv": table["noise_sigma"] * 1e3,
        **extra,
    }


def figure_lines(groups):
    """'name = value' lines of every figure; a repeated name or a non-finite value is an error."""
    lines, seen = [], set()
    for group in groups:
        for name, value in group.items():
            if name in seen:
                raise BenchError(f"figure {name} printed twice")
            seen.add(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"figure {name} is {value!r}, not a finite number")
            lines.append(f"{name} = {value:.6g}")
    return lines


def run(settings):
    folder = settings["dir"]
    netlist_text = settings["netlist"].read_text(errors="replace")
    if not any(re.search(r"\bxcell0_q\b", line) for line in subcircuit(netlist_text, "column")[1]):
        raise BenchError("the netlist holds the column's schematic, and the model needs its extraction")
    models, coefficients = kit_mismatch(settings["header"].read_text(errors="replace"))
    offset = offset_sigma(netlist_text, models, coefficients)

    pool = concurrent.futures.ThreadPoolExecutor(RUNS_AT_ONCE)
    try:
        reading = pool.submit(column_read, settings)
        copies = pool.submit(sae_copies, settings)
        read = reading.result()
        top = read["vddp"] = round(read["vddp"], 6)
        cells = pool.submit(cell_curves, settings, top, read["refn"])
        mismatch = pool.submit(cell_mismatch, settings, read["refn"])
        capacity = pool.submit(column_capacitance, settings, top, read["refn"], netlist_text)
        noise = pool.submit(amplifier_noise, settings, read["refn"], read["t_integration"], netlist_text)
        i_cell, i_held, i_leak, wl_drive = cells.result()
        c_rbl, c_refn = capacity.result()
        sigma_rel = mismatch.result()
        noise_sigma = noise.result()
        clkb_sae, clk_sae = copies.result()
    finally:
        # a failed block stops the runs still queued, so a fault run ends early
        pool.shutdown(cancel_futures=True)

    table = {
        "corner": settings["corner"],
        "vddp": read["vddp"],
        "refn": read["refn"],
        "kick": read["kick"],
        "v": grid(top).tolist(),
        "i_cell": i_cell.tolist(),
        "i_held": i_held.tolist(),
        "i_leak": i_leak.tolist(),
        "n_leak": LEAKING_CELLS,
        "v_wl": grid(top, WL_POINTS).tolist(),
        "wl_drive": wl_drive.tolist(),
        "c_rbl": c_rbl.tolist(),
        "c_refn": c_refn.tolist(),
        "refn_droop": droop_curve(grid(top), read["droop_rbl"], read["droop"]).tolist(),
        "i_cell_sigma_rel": sigma_rel,
        "t_wl_rise": read["t_wl_rise"],
        "t_clk_wl": read["t_clk_wl"],
        "t_wl_sae": read["t_wl_sae"],
        "t_sae_dout": read["t_sae_dout"],
        "t_wl_sae_sigma": spread(clkb_sae, "sae_spread clkb_sae_ns"),
        "t_clk_sae_sigma": spread(clk_sae, "sae_spread clk_sae_ns"),
        "offset_sigma": offset,
        "offset_source": OFFSET_SOURCE,
        "noise_sigma": noise_sigma,
        "noise_source": NOISE_SOURCE,
        "transistor": read["transistor"],
    }
    try:
        bitline_model.validate_table(table)
        (folder / "block_table.json").write_text(json.dumps(table, indent=1) + "\n")
        figures = bitline_model.figures(table)
    except bitline_model.ModelError as error:
        raise BenchError(f"bitline model: {error}") from None

    extra = {"noise_window_ns": read["t_integration"] * 1e9,
             "sae_spread_clkb_sae_mean_ns": float(np.mean(clkb_sae)) * 1e9,
             "sae_spread_clk_sae_mean_ns": float(np.mean(clk_sae)) * 1e9}
    return figure_lines([block_numbers(table, extra), figures])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block runs and bitline model figures at one signoff corner")
    parser.parse_args(argv)
    try:
        settings = settings_from(os.environ)
        lines = run(settings)
        (settings["dir"] / "cpu_seconds.json").write_text(json.dumps(CPU_SECONDS, indent=1) + "\n")
    except (BenchError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    runs = resource.getrusage(resource.RUSAGE_CHILDREN)
    lines.append(f"cpu_s = {own.ru_utime + own.ru_stime + runs.ru_utime + runs.ru_stime:.1f}")
    lines.append(f"peak_mb = {max(own.ru_maxrss, runs.ru_maxrss) / 1024:.0f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
