#!/usr/bin/env python3
# ==============================================================================
# convergence.py    Sign-off settings against a tight reference run
# ==============================================================================

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Each figure is compared as a count (equal), a time (within 20 ps) or a level
# (within 2 %).
FIGURES = {
    "macro": {"errors": "count", "access_ns": "time", "read_energy_pj": "level",
              "sae_delay_ns": "time", "wlen_margin_ns": "time"},
    "column": {"errors": "count", "rbl_diff_mv": "level", "held_margin_mv": "level",
               "fall_margin_mv": "level", "kick_mv": "level"},
}
TIME_NS = 0.020
LEVEL = 0.02

REFERENCE_OPTIONS = "klu reltol=1e-4"
REFERENCE_STEP = "0.05n"


class ConvergenceError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reference configuration
# ------------------------------------------------------------------------------

def reference_deck(text):
    """The deck without device bypass and with its transient limited to a 50 ps largest step."""
    lines = [line for line in text.split("\n") if not re.fullmatch(r"\.options?\s+bypass\s*=\s*1\s*", line, re.I)]
    found = 0
    for index, line in enumerate(lines):
        match = re.fullmatch(r"\.tran\s+(\S+)\s+(\{[^}]*\}|\S+)\s*", line)
        if match:
            lines[index] = f".tran {REFERENCE_STEP} {match.group(2)} 0 {REFERENCE_STEP}"
            found += 1
    if found != 1:
        raise ConvergenceError(f"expected one plain .tran line, found {found}")
    return "\n".join(lines)


def reference_config(text, folder):
    """The sign-off configuration with tight options, the decks in folder and no faults."""
    text, count = re.subn(r'(?m)^options\s*=\s*".*"$', f'options = "{REFERENCE_OPTIONS}"', text)
    if count != 1:
        raise ConvergenceError("the configuration has no single [spice] options line")
    text = re.sub(r'(?m)^deck(\s*)=\s*"benches/', rf'deck\1= "{folder}/benches/', text)
    text = re.sub(r"(?ms)^\[\[fault\]\].*?(?=^\[|\Z)", "", text)
    return text


def write_reference(config, benches, folder):
    with open(os.path.join(ROOT, config)) as handle:
        text = handle.read()
    os.makedirs(os.path.join(ROOT, folder, "benches"), exist_ok=True)
    for bench in benches:
        deck = f"benches/{bench}.sp"
        with open(os.path.join(ROOT, deck)) as handle:
            body = reference_deck(handle.read())
        with open(os.path.join(ROOT, folder, deck), "w") as handle:
            handle.write(body)
    path = os.path.join(folder, "convergence.toml")
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write(reference_config(text, folder))
    return path


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figures(texts, names):
    """Values printed as 'name = number' in the logs, for the names asked for."""
    found = {}
    for text in texts:
        for line in text.split("\n"):
            match = re.fullmatch(rf"\s*(\w+)\s*=\s*(\S+)\s*", line)
            if not match or match.group(1) not in names:
                continue
            if not re.fullmatch(NUMBER, match.group(2)):
                raise ConvergenceError(f"{match.group(1)}: {match.group(2)!r} is not a number")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ConvergenceError("missing figures: " + " ".join(missing))
    return found


def run_figures(folder, names):
    texts = []
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                texts.append(handle.read())
    if not texts:
        raise ConvergenceError(f"{folder}: no log")
    return read_figures(texts, names)


def agrees(kind, value, reference):
    if kind == "count":
        return value == reference
    if kind == "time":
        return abs(value - reference) <= TIME_NS + 1e-12
    if reference == 0:
        return value == 0
    return abs(value - reference) <= LEVEL * abs(reference)


def compare(bench, signoff, reference):
    """Rows of (figure, sign-off, reference, difference, agrees)."""
    rows = []
    for name, kind in FIGURES[bench].items():
        value, tight = signoff[name], reference[name]
        if kind == "level" and tight != 0:
            difference = f"{100 * (value - tight) / abs(tight):+.2f} %"
        elif kind == "time":
            difference = f"{1000 * (value - tight):+.1f} ps"
        else:
            difference = f"{value - tight:+g}"
        rows.append((name, value, tight, difference, agrees(kind, value, tight)))
    return rows


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def simulate(config, benches, corner, out):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "--samples", "0", "--out", out]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise ConvergenceError(f"{' '.join(command)} exited with {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare sign-off settings with a tight reference")
    parser.add_argument("--config", default="signoff/wakesram.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", default="build/convergence")
    parser.add_argument("benches", nargs="*", default=["column", "macro"])
    args = parser.parse_args(argv)

    try:
        unknown = [bench for bench in args.benches if bench not in FIGURES]
        if unknown:
            raise ConvergenceError("no figure list for " + " ".join(unknown))
        reference = write_reference(args.config, args.benches, args.folder)
        simulate(args.config, args.benches, args.corner, f"{args.folder}/signoff")
        simulate(reference, args.benches, args.corner, f"{args.folder}/reference")
        failed = 0
        print("| Bench | Figure | Sign-off | Reference | Difference | Agrees |")
        print("|---|---|---|---|---|---|")
        for bench in args.benches:
            names = list(FIGURES[bench])
            runs = [os.path.join(ROOT, args.folder, side, "spec", bench, args.corner) for side in ("signoff", "reference")]
            for name, value, tight, difference, ok in compare(bench, *(run_figures(run, names) for run in runs)):
                failed += not ok
                print(f"| {bench} | {name} | {value:.6g} | {tight:.6g} | {difference} | {'yes' if ok else 'no'} |")
    except ConvergenceError as error:
        print(f"convergence: error: {error}", file=sys.stderr)
        return 1
    print(f"convergence: {failed} figure(s) disagree" if failed else "convergence: every figure agrees")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
