#!/usr/bin/env python3
# ==============================================================================
# yield.py    Spread of the seeded mismatch samples
# ==============================================================================

import argparse
import csv
import math
import os
import re
import statistics
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Figures of each bench and the log that prints them
FIGURES = {
    "column": {"errors": "post.log", "rbl_diff_mv": "run.log", "held_margin_mv": "run.log",
               "fall_margin_mv": "run.log", "kick_mv": "run.log", "clk_sae_ns": "run.log",
               "wl_sae_ns": "run.log"},
    "macro": {"errors": "post.log", "access_ns": "post.log", "read_energy_pj": "post.log",
              "sae_delay_ns": "post.log", "wlen_margin_ns": "post.log"},
    "sae_window": {"clk_sae_ns": "run.log", "wl_sae_ns": "run.log", "clkb_sae_ns": "run.log",
                   "wake_shift_ns": "run.log", "flip_shift_ns": "run.log"},
}

# Figures in the spread table
SPREAD = {
    "column": ["held_margin_mv", "fall_margin_mv", "rbl_diff_mv", "kick_mv", "clk_sae_ns", "wl_sae_ns"],
    "macro": ["access_ns", "sae_delay_ns", "wlen_margin_ns"],
    "sae_window": ["clk_sae_ns", "wl_sae_ns", "clkb_sae_ns", "wake_shift_ns", "flip_shift_ns"],
}

# Each set is the output of one signoff sim call, named by its folder.
#   name             bench         corner  temp  label
SETS = {
    "column_ss":     ("column",     "ss",   0,    "column ss"),
    "column_fs":     ("column",     "fs",   85,   "column fs"),
    "column_ss_85":  ("column",     "ss",   85,   "column ss 85 C"),
    "macro_ss":      ("macro",      "ss",   0,    "macro ss"),
    "sae_window_ss": ("sae_window", "ss",   0,    "sae_window ss"),
}

PLACES = {"mv": 1, "ns": 3, "pj": 2}

FAILED_MEASURE = re.compile(r"(?im)^\s*(?:error: measure\s+\S+|\.?meas(?:ure)?\s+\w+\s+\S+.*failed!)")
SPICE_ERROR = re.compile(r"(?im)^\s*(?:error\b|fatal\b)|simulation\(s\) aborted|timestep too small")


class YieldError(Exception):
    pass


# ------------------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------------------

def read_text(path):
    if not os.path.isfile(path):
        raise YieldError(f"{path}: missing")
    with open(path, errors="replace") as handle:
        return handle.read()


def read_figure(text, name, where):
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S*)\s*$", text)
    if not found:
        raise YieldError(f"{where}: no figure {name}")
    if len(found) > 1:
        raise YieldError(f"{where}: {name} is printed {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
        raise YieldError(f"{where}: {name} = {found[0]!r} is not a number")
    return float(found[0])


def read_sample(folder, bench, seed, temperature):
    """The figures of one mismatch run, after checking that it finished at its seed and temperature."""
    deck = read_text(os.path.join(folder, "run.sp"))
    switches = re.findall(r"(?mi)^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)", deck)
    if not switches or any(switch != "1" for switch in switches):
        raise YieldError(f"{folder}: mismatch is not on in run.sp")
    seeds = re.findall(r"(?mi)^\.options?\b.*\bseed\s*=\s*(\d+)", deck)
    if seeds != [str(seed)]:
        raise YieldError(f"{folder}: run.sp sets seed {' '.join(seeds) or 'none'}, not {seed}")

    log = read_text(os.path.join(folder, "run.log"))
    # a deck that quits from .control ends on the done line, one that does not on the note
    if not re.search(r"(?m)^(?:ngspice-\S+ done|Note: Simulation executed from \.control section)\s*$", log):
        raise YieldError(f"{folder}: run.log has no end, so the run did not finish")
    if match := FAILED_MEASURE.search(log) or SPICE_ERROR.search(log):
        raise YieldError(f"{folder}: run.log reports {match.group(0).strip()!r}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    if not temperatures or any(abs(value - temperature) > 0.01 for value in temperatures):
        raise YieldError(f"{folder}: ran at {' '.join(f'{value:g}' for value in sorted(temperatures)) or 'no'} C, "
                         f"not {temperature} C")

    texts = {"run.log": log}
    if "post.log" in FIGURES[bench].values():
        texts["post.log"] = read_text(os.path.join(folder, "post.log"))
    figures = {name: read_figure(texts[source], name, os.path.join(folder, source))
               for name, source in FIGURES[bench].items()}
    if "errors" in figures and (figures["errors"] < 0 or figures["errors"] != int(figures["errors"])):
        raise YieldError(f"{folder}: errors = {figures['errors']:g} is not a count")
    return figures


def check_sim_log(path, bench, corner):
    """signoff sim prints one summary line for the mismatch runs of a bench and voids runs for causes of its own."""
    text = read_text(path)
    lines = re.findall(rf"(?m)^{re.escape(bench)} {re.escape(corner)}\b.* mismatch: .*$", text)
    if len(lines) != 1:
        raise YieldError(f"{path}: no summary of the {bench} mismatch runs at {corner}")
    if re.search(r"\d+ of \d+ runs failed", lines[0]):
        raise YieldError(f"{path}: {lines[0][:300]}")


def load_set(root, name, count):
    """[(seed, figures)] of a set, seeds 1 to count. Every problem is reported, not the first alone."""
    bench, corner, temperature, _ = SETS[name]
    folder = os.path.join(root, name, "spec", bench)
    problems = []
    try:
        check_sim_log(os.path.join(root, f"{name}.log"), bench, corner)
    except YieldError as error:
        problems.append(str(error))

    found = {}
    if os.path.isdir(folder):
        for entry in sorted(os.listdir(folder)):
            match = re.fullmatch(rf"{re.escape(corner)}(?:_.+)?_sample_(\d+)", entry)
            if match:
                found.setdefault(int(match.group(1)), []).append(os.path.join(folder, entry))
    missing = [seed for seed in range(1, count + 1) if seed not in found]
    extra = sorted(seed for seed in found if not 1 <= seed <= count)
    if missing:
        problems.append(f"{folder}: {len(missing)} of {count} samples have no run folder (seeds {fold(missing)})")
    if extra:
        problems.append(f"{folder}: samples beyond the expected {count} (seeds {fold(extra)})")

    samples = []
    for seed in range(1, count + 1):
        if len(found.get(seed, [])) > 1:
            problems.append(f"{folder}: seed {seed} has {len(found[seed])} run folders")
        elif seed in found:
            try:
                samples.append((seed, read_sample(found[seed][0], bench, seed, temperature)))
            except YieldError as error:
                problems.append(str(error))
    if problems:
        raise YieldError("\n".join(problems))
    return samples


def fold(seeds):
    return " ".join(map(str, seeds[:12])) + " ..." * (len(seeds) > 12)


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def spread(pairs):
    """Mean, sample sigma (n-1), least and largest of [(seed, value)], each extreme with its seed.

    Ties go to the lowest seed.
    """
    if len(pairs) < 2:
        raise YieldError(f"a spread needs 2 or more samples, not {len(pairs)}")
    values = [value for _, value in pairs]
    least = min(pairs, key=lambda pair: (pair[1], pair[0]))
    largest = max(pairs, key=lambda pair: (pair[1], -pair[0]))
    return {"count": len(values), "mean": statistics.fmean(values), "sigma": statistics.stdev(values),
            "least": least[1], "least_seed": least[0], "largest": largest[1], "largest_seed": largest[0]}


def correlation(first, second):
    """Pearson correlation of two equal lists."""
    if len(first) != len(second) or len(first) < 3:
        raise YieldError(f"a correlation needs two equal lists of 3 or more, not {len(first)} and {len(second)}")
    try:
        return statistics.correlation(first, second)
    except statistics.StatisticsError as error:
        raise YieldError(f"no correlation: {error}") from None


def summarize(name, samples):
    bench = SETS[name][0]
    counted = "errors" in FIGURES[bench]
    summary = {"errors": int(sum(figures["errors"] for _, figures in samples)) if counted else None,
               "figures": {figure: spread([(seed, figures[figure]) for seed, figures in samples])
                           for figure in SPREAD[bench]},
               "correlation": None}
    if bench == "column":
        summary["correlation"] = correlation([figures["fall_margin_mv"] for _, figures in samples],
                                             [figures["clk_sae_ns"] for _, figures in samples])
    return summary


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def shown(figure, value, extra=0):
    return f"{value:.{PLACES[figure.rsplit('_', 1)[-1]] + extra}f}"


def markdown(results):
    lines = ["| Set | Samples | Bit errors | Correlation of fall margin with CLK to SAE |",
             "|---|---|---|---|"]
    for name, (samples, summary) in results.items():
        tied = "" if summary["correlation"] is None else f"{summary['correlation']:+.2f}"
        errors = "" if summary["errors"] is None else summary["errors"]
        lines.append(f"| {SETS[name][3]} | {len(samples)} | {errors} | {tied} |")
    lines += ["", "| Set | Figure | Mean | Sigma | Least | Seed | Largest | Seed |",
              "|---|---|---|---|---|---|---|---|"]
    for name, (_, summary) in results.items():
        for figure, row in summary["figures"].items():
            lines.append(f"| {SETS[name][3]} | {figure} | {shown(figure, row['mean'])} | {shown(figure, row['sigma'], 1)} | "
                         f"{shown(figure, row['least'])} | {row['least_seed']} | "
                         f"{shown(figure, row['largest'])} | {row['largest_seed']} |")
    return "\n".join(lines) + "\n"


def write_csv(path, results):
    columns = list(dict.fromkeys(figure for bench in FIGURES.values() for figure in bench))
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["set", "seed", *columns])
        for name, (samples, _) in results.items():
            for seed, figures in samples:
                writer.writerow([name, seed, *(f"{figures[column]:.10g}" if column in figures else "" for column in columns)])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def parse_set(word):
    name, _, count = word.partition("=")
    if name not in SETS or not count.isdigit() or int(count) < 3:
        raise argparse.ArgumentTypeError(f"{word!r}: expected NAME=COUNT with NAME in {', '.join(SETS)} and COUNT 3 or more")
    return name, int(count)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spread of seeded mismatch samples")
    parser.add_argument("root", help="folder that holds one signoff sim output folder and log a set")
    parser.add_argument("sets", nargs="+", type=parse_set, metavar="NAME=COUNT")
    args = parser.parse_args(argv)

    # Old tables go first, so that a failed run leaves none to be read as its own.
    outputs = [os.path.join(args.root, "yield.csv"), os.path.join(args.root, "yield.md")]
    for path in outputs:
        if os.path.isfile(path):
            os.remove(path)

    results, problems = {}, []
    for name, count in args.sets:
        try:
            samples = load_set(args.root, name, count)
            results[name] = (samples, summarize(name, samples))
        except YieldError as error:
            problems.append(str(error))
    if problems:
        for problem in problems:
            for line in problem.split("\n"):
                print(f"yield: error: {line}", file=sys.stderr)
        return 1

    table = markdown(results)
    write_csv(outputs[0], results)
    with open(outputs[1], "w") as handle:
        handle.write(table)
    print(table, end="")
    print(f"yield: wrote {outputs[0]} and {outputs[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
