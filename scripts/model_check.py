#!/usr/bin/env python3
# ==============================================================================
# model_check.py    Bitline model against the seeded mismatch samples
# ==============================================================================

import argparse
import csv
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitline_model  # noqa: E402


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Samples
# ------------------------------------------------------------------------------

def load_samples(path):
    """{set: {seed: {figure: value}}} of the yield table."""
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no yield table")
    samples = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"set", "seed"} <= set(reader.fieldnames):
            raise CheckError(f"{path}: no set and seed columns")
        for number, row in enumerate(reader, start=2):
            try:
                seed = int(row["seed"])
                figures = {name: float(value) for name, value in row.items()
                           if name not in ("set", "seed") and value not in ("", None)}
            except (TypeError, ValueError):
                raise CheckError(f"{path}:{number}: a value is not a number") from None
            if not all(math.isfinite(value) for value in figures.values()):
                raise CheckError(f"{path}:{number}: a value is not finite")
            if seed in samples.setdefault(row["set"], {}):
                raise CheckError(f"{path}:{number}: seed {seed} of {row['set']} twice")
            samples[row["set"]][seed] = figures
    return samples


def column(samples, name, figure):
    if name not in samples:
        raise CheckError(f"no samples of {name}")
    values = []
    for seed, figures in sorted(samples[name].items()):
        if figure not in figures:
            raise CheckError(f"{name} seed {seed}: no {figure}")
        values.append(figures[figure])
    return values


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def margin_samples(table):
    """Predicted discharging margins (mV) against REFN, the way the column bench measures them.

    The column bench prints REFN less RBL at SAE with the kick left in, so the
    model's kick is added back.
    """
    _, margin = bitline_model.predicted_samples(table)
    return 1e3 * (margin + table["kick"])


def compare(table, samples, name):
    """Rows of (figure, predicted mean, predicted sigma, accept result) for one column set."""
    rows = []
    predicted = margin_samples(table)
    rows.append(("discharging margin, mV", float(predicted.mean()), float(predicted.std(ddof=1)),
                 bitline_model.accept(predicted.mean(), predicted.std(ddof=1),
                                      column(samples, name, "fall_margin_mv"))))
    wl_sae = 1e9 * table["t_wl_sae"]
    sigma = 1e9 * table["t_wl_sae_sigma"]
    rows.append(("wordline to SAE, ns", wl_sae, sigma,
                 bitline_model.accept(wl_sae, sigma, column(samples, name, "wl_sae_ns"))))
    return rows


def one_sample(table, samples, name, seed):
    """(measured margin, predicted margin) in mV of one sample from its own wordline to SAE time."""
    figures = samples.get(name, {}).get(seed)
    if figures is None or "wl_sae_ns" not in figures or "fall_margin_mv" not in figures:
        raise CheckError(f"no sample {seed} of {name}")
    predicted = bitline_model.predict_sample(table, figures["wl_sae_ns"] * 1e-9) + 1e3 * table["kick"]
    return figures["fall_margin_mv"], predicted


def markdown(results, seeds):
    lines = ["| Set | Figure | Model mean | Model sigma | 95 % interval of the mean | Samples' mean | "
             "95 % interval of sigma | Samples' sigma | Within both |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, rows in results:
        for figure, mean, sigma, result in rows:
            places = 1 if "mV" in figure else 3
            lines.append(f"| {name} | {figure} | {mean:.{places}f} | {sigma:.{places}f} | "
                         f"{result['mean_low']:.{places}f} to {result['mean_high']:.{places}f} | "
                         f"{result['mean']:.{places}f} | "
                         f"{result['sigma_low']:.{places}f} to {result['sigma_high']:.{places}f} | "
                         f"{result['sigma']:.{places}f} | {'yes' if result['accepted'] else 'no'} |")
    lines += ["", "| Set | Seed | Wordline to SAE, ns | Measured margin, mV | Model margin, mV |",
              "|---|---|---|---|---|"]
    for name, seed, wl_sae, measured, predicted in seeds:
        lines.append(f"| {name} | {seed} | {wl_sae:.3f} | {measured:.1f} | {predicted:.1f} |")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def pair(word):
    name, separator, path = word.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"{word!r} is not SET=TABLE")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bitline model against the yield samples")
    parser.add_argument("samples", help="yield.csv of make yield")
    parser.add_argument("tables", nargs="+", type=pair, help="SET=block_table.json of a model run at its corner")
    parser.add_argument("--seed", type=int, action="append", default=[], help="a sample to reproduce, e.g. 23")
    args = parser.parse_args(argv)
    try:
        samples = load_samples(args.samples)
        results, seeds = [], []
        for name, path in args.tables:
            try:
                table = bitline_model.load_table(path)
            except bitline_model.ModelError as error:
                raise CheckError(str(error)) from None
            results.append((name, compare(table, samples, name)))
            for seed in args.seed:
                measured, predicted = one_sample(table, samples, name, seed)
                seeds.append((name, seed, samples[name][seed]["wl_sae_ns"], measured, predicted))
    except (CheckError, bitline_model.ModelError) as error:
        print(f"model_check: error: {error}", file=sys.stderr)
        return 1
    print(markdown(results, seeds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
