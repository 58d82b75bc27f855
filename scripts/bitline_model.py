#!/usr/bin/env python3
# ==============================================================================
# bitline_model.py    Read bitline model, SAE window and read error rate
# ==============================================================================

import argparse
import functools
import json
import math
import sys
import warnings
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize, special, stats


class ModelError(Exception):
    pass


COLUMNS = 16
CELLS = 16
DRAWS = 20000
SEED = 1


# ------------------------------------------------------------------------------
# Block table
# ------------------------------------------------------------------------------

TEXT_KEYS = ("corner", "offset_source", "noise_source")
CURVE_KEYS = ("v", "i_cell", "i_held", "i_leak", "c_rbl", "c_refn", "refn_droop")
DRIVE_KEYS = ("v_wl", "wl_drive")
SCALAR_KEYS = ("vddp", "refn", "kick", "n_leak", "i_cell_sigma_rel",
               "t_wl_rise", "t_clk_wl", "t_wl_sae", "t_wl_sae_sigma", "t_clk_sae_sigma",
               "t_sae_dout", "offset_sigma", "noise_sigma")
TRANSISTOR_KEYS = ("t_wl_sae", "rbl_fall_at_sae", "rbl_held_at_sae", "refn_at_sae")
NOT_NEGATIVE = ("kick", "n_leak", "i_cell_sigma_rel", "t_clk_wl", "t_wl_sae_sigma",
                "t_clk_sae_sigma", "t_sae_dout", "offset_sigma", "noise_sigma")
POSITIVE = ("vddp", "t_wl_rise", "t_wl_sae")


def number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"{name} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def check_grid(grid, name, vddp):
    if np.any(np.diff(grid) <= 0):
        raise ModelError(f"{name} is not strictly ascending")
    if grid[0] > 0 or grid[-1] < vddp:
        raise ModelError(f"{name} does not cover 0 to vddp")


def validate_table(table):
    """Checked copy of a block table with the curves as float arrays."""
    if not isinstance(table, dict):
        raise ModelError("block table is not a JSON object")
    missing = [key for key in TEXT_KEYS + CURVE_KEYS + DRIVE_KEYS + SCALAR_KEYS + ("transistor",)
               if key not in table]
    if missing:
        raise ModelError("missing keys: " + " ".join(missing))
    checked = {}

    for key in TEXT_KEYS:
        if not isinstance(table[key], str) or not table[key].strip():
            raise ModelError(f"{key} is not a text")
        checked[key] = table[key]

    for key in SCALAR_KEYS:
        checked[key] = number(table[key], key)
    for key in NOT_NEGATIVE:
        if checked[key] < 0:
            raise ModelError(f"{key} is negative")
    for key in POSITIVE:
        if checked[key] <= 0:
            raise ModelError(f"{key} is not positive")
    if not 0 < checked["refn"] - checked["kick"] <= checked["refn"] < checked["vddp"]:
        raise ModelError("refn - kick and refn do not lie between 0 and vddp")

    for key in CURVE_KEYS + DRIVE_KEYS:
        values = table[key]
        if isinstance(values, np.ndarray):
            values = values.tolist()
        if not isinstance(values, list):
            raise ModelError(f"{key} is not a list")
        checked[key] = np.array([number(value, f"{key}[{index}]") for index, value in enumerate(values)])
    lengths = {len(checked[key]) for key in CURVE_KEYS}
    if len(lengths) != 1:
        raise ModelError("curves have unequal lengths")
    if lengths.pop() < 5:
        raise ModelError("curves have fewer than 5 points")
    check_grid(checked["v"], "voltage grid", checked["vddp"])
    if np.any(np.abs(checked["refn_droop"]) >= checked["vddp"] / 2):
        raise ModelError("refn_droop is not small against vddp")
    for key in ("c_rbl", "c_refn"):
        if np.any(checked[key] <= 0):
            raise ModelError(f"{key} is not positive")
    if np.any(checked["i_cell"] < 0):
        raise ModelError("i_cell is negative")
    if not np.any(checked["i_cell"] > 0):
        raise ModelError("i_cell is zero")

    # wordline drive, on its own grid
    if len(checked["v_wl"]) != len(checked["wl_drive"]):
        raise ModelError("v_wl and wl_drive have unequal lengths")
    if len(checked["v_wl"]) < 5:
        raise ModelError("v_wl and wl_drive have fewer than 5 points")
    levels = checked["v_wl"]
    check_grid(levels, "v_wl", checked["vddp"])
    if np.any(checked["wl_drive"] < 0) or np.any(checked["wl_drive"] > 1.05):
        raise ModelError("wl_drive lies outside 0 to 1.05")
    if abs(np.interp(checked["vddp"], levels, checked["wl_drive"]) - 1) > 0.02:
        raise ModelError("wl_drive is not 1 with the wordline at vddp")

    transistor = table["transistor"]
    if not isinstance(transistor, dict):
        raise ModelError("transistor is not a JSON object")
    missing = [key for key in TRANSISTOR_KEYS if key not in transistor]
    if missing:
        raise ModelError("missing transistor keys: " + " ".join(missing))
    checked["transistor"] = {key: number(transistor[key], f"transistor.{key}") for key in TRANSISTOR_KEYS}
    if checked["transistor"]["t_wl_sae"] <= 0:
        raise ModelError("transistor.t_wl_sae is not positive")
    if checked["transistor"]["rbl_fall_at_sae"] >= checked["vddp"]:
        raise ModelError("transistor.rbl_fall_at_sae shows no swing")
    if checked["transistor"]["rbl_held_at_sae"] <= checked["transistor"]["rbl_fall_at_sae"]:
        raise ModelError("transistor.rbl_held_at_sae is not above rbl_fall_at_sae")
    return checked


def load_table(path):
    try:
        with open(path) as handle:
            table = json.load(handle)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    try:
        return validate_table(table)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Bitline waveform
# ------------------------------------------------------------------------------

# The wordline's 10 to 90 % time is t_wl_rise, so its full ramp is 1.25 times that.
RAMP_PER_RISE = 1.25


def wordline(t, vddp, rise):
    """V_WL of a linear ramp from 0 to vddp, centred on t = 0."""
    return vddp * np.clip(t / (RAMP_PER_RISE * rise) + 0.5, 0.0, 1.0)


class Waveform:
    """RBL and the charge drawn by the selected cell, with t = 0 at the wordline's 50 % point."""

    def __init__(self, table, t_end, held=False, scale=1.0, level=None):
        self.vddp = table["vddp"]
        self.rise = table["t_wl_rise"]
        self.start = -RAMP_PER_RISE * self.rise / 2
        self.ramp_end = -self.start
        self.end = max(t_end, self.start)
        grid = table["v"]
        levels = table["v_wl"]
        drive = table["wl_drive"]
        cell = table["i_held"] if held else scale * table["i_cell"]
        leak = table["n_leak"] * table["i_leak"]
        capacitance = table["c_rbl"]

        def rate(t, state):
            v = state[0]
            g = np.interp(wordline(t, self.vddp, self.rise), levels, drive)
            i_cell = g * np.interp(v, grid, cell)
            i_rbl = i_cell + np.interp(v, grid, leak)
            return [-i_rbl / np.interp(v, grid, capacitance), i_cell]

        def crossing(t, state):
            return state[0] - (level(state[0]) if callable(level) else level)
        crossing.direction = -1

        self.rate = rate
        self.segments = []
        self.crossing = None
        state = [self.vddp, 0.0]
        # fine steps only across the wordline ramp, whose corners an adaptive step would cut
        for low, high, max_step in ((self.start, min(self.ramp_end, self.end), self.rise / 50),
                                    (self.ramp_end, self.end, np.inf)):
            if high <= low:
                continue
            solution = integrate.solve_ivp(rate, (low, high), state, method="RK45", rtol=1e-8,
                                           atol=[1e-9, 1e-21], max_step=max_step, dense_output=True,
                                           events=crossing if level is not None else None)
            if not solution.success:
                raise ModelError(f"bitline integration failed: {solution.message}")
            self.segments.append(solution)
            if level is not None and self.crossing is None and len(solution.t_events[0]):
                self.crossing = float(solution.t_events[0][0])
            state = solution.y[:, -1]

    def state(self, t):
        t = np.atleast_1d(np.asarray(t, dtype=float))
        if np.any(t > self.end * (1 + 1e-12) + 1e-18):
            raise ModelError("bitline asked for beyond its integration")
        result = np.empty((2, len(t)))
        result[0] = self.vddp
        result[1] = 0.0
        for solution in self.segments:
            inside = (t >= solution.t[0]) & (t <= solution.t[-1])
            if np.any(inside):
                result[:, inside] = solution.sol(t[inside])
        if self.segments:
            late = t > self.segments[-1].t[-1]
            result[:, late] = self.segments[-1].y[:, -1:]
        return result

    def voltage(self, t):
        value = self.state(t)[0]
        return value if np.ndim(t) else float(value[0])

    def charge(self, t):
        value = self.state(t)[1]
        return value if np.ndim(t) else float(value[0])

    def slope(self, t):
        """dV/dt in V/s."""
        return float(self.rate(t, [self.voltage(t), 0.0])[0])


def reference(table, v):
    """REFN while the bitline of its own column is at v, as it follows that bitline down."""
    return table["refn"] - np.interp(v, table["v"], table["refn_droop"])


def early_edge(table, t_end, scale=1.0):
    """Discharging bitline integrated to at least t_end and on to its crossing of REFN - kick."""
    def level(v):
        return reference(table, v) - table["kick"]
    limit = 20 * (t_end + table["t_wl_rise"])
    while True:
        waveform = Waveform(table, t_end, scale=scale, level=level)
        if waveform.crossing is not None:
            return waveform
        if t_end >= limit:
            raise ModelError(f"discharging bitline stays above refn - kick for {limit * 1e9:.3g} ns")
        t_end = min(2 * t_end, limit)


# ------------------------------------------------------------------------------
# Error rate and macro share
# ------------------------------------------------------------------------------

@dataclass
class Spread:
    window: float        # s, SAE after the early edge
    slope: float         # V/s, discharging bitline at the early edge
    macro: float         # s, wordline to SAE, one draw a macro
    cell: float          # s, read current, one draw a cell
    offset: float        # V, one draw a column
    noise: float         # V rms, one draw a read
    held_margin: float   # V, held bitline above refn + kick at SAE
    held_slope: float    # V/s, held bitline at SAE


def mechanisms(spread):
    """(margin, macro, column, cell) sigmas of the discharging read in time and of the held read in volts."""
    if spread.slope <= 0:
        raise ModelError("discharging bitline has no slope at its early edge")
    fall = (spread.window, spread.macro, spread.offset / spread.slope,
            math.hypot(spread.cell, spread.noise / spread.slope))
    held = (spread.held_margin, abs(spread.held_slope) * spread.macro, spread.offset, spread.noise)
    return fall, held


def tail(margin, *sigmas):
    total = math.sqrt(sum(sigma * sigma for sigma in sigmas))
    if total == 0:
        return 0.0 if margin > 0 else 1.0
    return float(stats.norm.sf(margin / total))


def read_error_rate(spread):
    return max(tail(*mechanism) for mechanism in mechanisms(spread))


STEP_Z = 0.05
GRID_Z = np.arange(-40.0, 40.0 + STEP_Z / 2, STEP_Z)
WEIGHT_Z = STEP_Z * stats.norm.pdf(GRID_Z)
STEP_T = 0.02
GRID_T = np.arange(-12.0, 40.0 + STEP_T / 2, STEP_T)
REACH = 38.0


def any_exceeds(x, count):
    """P(the largest of count unit normals > x), exact in both tails."""
    with np.errstate(divide="ignore"):
        return -np.expm1(count * special.log_ndtr(x))


@functools.lru_cache(maxsize=None)
def largest_density(count):
    """Density of the largest of count unit normals on GRID_T."""
    with np.errstate(divide="ignore"):
        return count * stats.norm.pdf(GRID_T) * np.exp((count - 1) * special.log_ndtr(GRID_T))


def column_fail(u, column, cell, cells=CELLS):
    """P(column Z + cell max of cells unit normals > u)."""
    if column == 0 and cell == 0:
        return 1.0 if u < 0 else 0.0
    if cell == 0:
        return float(special.ndtr(-u / column))
    if column == 0:
        return float(any_exceeds(u / cell, cells))
    ratio = column / cell

    # sum over the smoother of the two draws, where a plain trapezoid sum converges fast
    if ratio <= 1:
        share = np.dot(WEIGHT_Z, any_exceeds(u / cell - ratio * GRID_Z, cells))
    else:
        share = STEP_T * np.dot(largest_density(cells), special.ndtr((GRID_T - u / cell) / ratio))
    return float(min(share, 1.0))


def fail_share(margin, macro, column, cell, columns=COLUMNS, cells=CELLS):
    """Share of macros with a cell whose margin, with its macro, column and cell draws, is below zero."""
    def macro_fails(z):
        with np.errstate(divide="ignore"):
            return float(-np.expm1(columns * np.log1p(-column_fail(margin - macro * z, column, cell, cells))))

    if macro == 0:
        return macro_fails(0.0)
    if column == 0 and cell == 0:
        return float(special.ndtr(-margin / macro))

    # break the range where the macro draw turns a passing macro into a failing one
    width = math.hypot(column, cell) / macro
    if macro_fails(-REACH) >= 0.5:
        centre = -REACH
    elif macro_fails(REACH) <= 0.5:
        centre = REACH
    else:
        centre = optimize.brentq(lambda z: macro_fails(z) - 0.5, -REACH, REACH, xtol=1e-6 * width)
    points = centre + width * np.array([-16, -8, -4, -2, -1, -0.5, 0, 0.5, 1, 2, 4, 8, 16])
    points = [float(point) for point in points if -REACH < point < REACH]
    with warnings.catch_warnings():
        warnings.simplefilter("error", integrate.IntegrationWarning)
        try:
            share, _ = integrate.quad(lambda z: stats.norm.pdf(z) * macro_fails(z), -REACH, REACH,
                                      points=points, epsabs=0.0, epsrel=1e-9, limit=400)
        except integrate.IntegrationWarning as warning:
            raise ModelError(f"macro share integration: {warning}") from None
    return min(share, 1.0)


def macro_fail_share(spread, columns=COLUMNS, cells=CELLS):
    return max(fail_share(*mechanism, columns=columns, cells=cells) for mechanism in mechanisms(spread))


# ------------------------------------------------------------------------------
# Column samples
# ------------------------------------------------------------------------------

def predict_sample(table, t_wl_sae):
    """Discharging margin in mV of one sample with its own wordline to SAE time."""
    table = validate_table(table)
    waveform = Waveform(table, t_wl_sae)
    v_fall = waveform.voltage(t_wl_sae)
    return 1e3 * (reference(table, v_fall) - table["kick"] - v_fall)


def predicted_samples(table, draws=DRAWS, seed=SEED):
    """Wordline to SAE times (s) and discharging margins (V) of seeded macro and cell draws."""
    table = validate_table(table)
    rng = np.random.default_rng(seed)
    wl_sae = table["t_wl_sae"] + table["t_wl_sae_sigma"] * rng.standard_normal(draws)
    scale = 1 + table["i_cell_sigma_rel"] * rng.standard_normal(draws)

    # waveforms on a grid of current scales, interpolated between
    sigma = table["i_cell_sigma_rel"]
    grid = np.unique(np.clip(1 + sigma * np.linspace(-5, 5, 11), 0.02, None))
    scale = np.clip(scale, grid[0], grid[-1])
    t_end = max(float(wl_sae.max()), table["t_wl_rise"])
    voltage = np.array([Waveform(table, t_end, scale=point).voltage(wl_sae) for point in grid])
    if len(grid) == 1:
        fall = voltage[0]
    else:
        index = np.clip(np.searchsorted(grid, scale) - 1, 0, len(grid) - 2)
        weight = (scale - grid[index]) / (grid[index + 1] - grid[index])
        draw = np.arange(draws)
        fall = (1 - weight) * voltage[index, draw] + weight * voltage[index + 1, draw]
    return wl_sae, reference(table, fall) - table["kick"] - fall


def accept(pred_mean, pred_sigma, samples):
    """95 % intervals of the sample mean and sigma around the prediction."""
    pred_mean = number(pred_mean, "predicted mean")
    pred_sigma = number(pred_sigma, "predicted sigma")
    if pred_sigma < 0:
        raise ModelError("predicted sigma is negative")
    try:
        samples = np.asarray(samples, dtype=float).ravel()
    except (TypeError, ValueError):
        raise ModelError("samples are not numbers") from None
    if len(samples) < 3:
        raise ModelError("fewer than 3 samples")
    if not np.all(np.isfinite(samples)):
        raise ModelError("samples are not finite")

    count = len(samples)
    mean = float(samples.mean())
    sigma = float(samples.std(ddof=1))
    half = stats.t.ppf(0.975, count - 1) * pred_sigma / math.sqrt(count)
    low = pred_sigma * math.sqrt(stats.chi2.ppf(0.025, count - 1) / (count - 1))
    high = pred_sigma * math.sqrt(stats.chi2.ppf(0.975, count - 1) / (count - 1))
    result = {"count": count, "mean": mean, "sigma": sigma,
              "mean_low": pred_mean - half, "mean_high": pred_mean + half,
              "sigma_low": low, "sigma_high": high}
    result["mean_inside"] = bool(result["mean_low"] <= mean <= result["mean_high"])
    result["sigma_inside"] = bool(low <= sigma <= high)
    result["accepted"] = result["mean_inside"] and result["sigma_inside"]
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def figures(table):
    table = validate_table(table)
    vddp = table["vddp"]
    refn = table["refn"]
    kick = table["kick"]
    t_sae = table["t_wl_sae"]
    transistor = table["transistor"]
    t_end = max(t_sae, transistor["t_wl_sae"])

    fall = early_edge(table, t_end)
    held = Waveform(table, t_end, held=True)
    v_fall = fall.voltage(t_sae)
    v_held = held.voltage(t_sae)

    # early edge and its spreads
    t_early = fall.crossing
    level = fall.voltage(t_early)
    # REFN follows the bitline down, so the difference opens a little slower
    follow = float(np.interp(level, table["v"], np.gradient(table["refn_droop"], table["v"])))
    slope = -fall.slope(t_early) * (1 + follow)
    capacitance = float(np.interp(level, table["v"], table["c_rbl"]))
    cell = table["i_cell_sigma_rel"] * fall.charge(t_early) / capacitance * (1 + follow) / slope
    held_margin = v_held - reference(table, v_held) - kick
    spread = Spread(window=t_sae - t_early, slope=slope, macro=table["t_wl_sae_sigma"], cell=cell,
                    offset=table["offset_sigma"], noise=table["noise_sigma"],
                    held_margin=held_margin, held_slope=held.slope(t_sae))
    terms = np.array([spread.macro, cell, spread.offset / slope, spread.noise / slope])
    total = math.sqrt(np.sum(terms ** 2))
    _, (_, *held_sigmas) = mechanisms(spread)
    held_total = math.sqrt(sum(sigma * sigma for sigma in held_sigmas))

    # transistor comparison
    t_check = transistor["t_wl_sae"]
    swing = vddp - fall.voltage(t_check)
    difference = held.voltage(t_check) - fall.voltage(t_check)
    swing_check = vddp - transistor["rbl_fall_at_sae"]
    difference_check = transistor["rbl_held_at_sae"] - transistor["rbl_fall_at_sae"]
    swing_error = max(abs(swing - swing_check) / swing_check,
                      abs(difference - difference_check) / difference_check)

    wl_sae, margin = predicted_samples(table)
    access = table["t_clk_wl"] + t_sae + table["t_sae_dout"]

    return {
        "swing_fall_mv": 1e3 * (vddp - v_fall),
        "rbl_diff_mv": 1e3 * (v_held - v_fall),
        "margin_fall_mv": 1e3 * (reference(table, v_fall) - kick - v_fall),
        "margin_held_mv": 1e3 * spread.held_margin,
        "t_early_ns": 1e9 * t_early,
        "slope_v_per_ns": 1e-9 * slope,
        "sigma_macro_ns": 1e9 * terms[0],
        "sigma_cell_ns": 1e9 * terms[1],
        "sigma_column_ns": 1e9 * terms[2],
        "sigma_read_ns": 1e9 * terms[3],
        "window_sigma": spread.window / total if total > 0 else math.copysign(math.inf, spread.window),
        "held_margin_sigma": (spread.held_margin / held_total if held_total > 0
                              else math.copysign(math.inf, spread.held_margin)),
        "read_error_rate": read_error_rate(spread),
        "macro_fail_share": macro_fail_share(spread),
        "access_ns": 1e9 * access,
        "access_3sigma_ns": 1e9 * (access + 3 * table["t_clk_sae_sigma"]),
        "swing_error_pct": 100 * swing_error,
        "refn_drop_mv": 1e3 * (refn - transistor["refn_at_sae"]),
        "fall_margin_mean_mv": 1e3 * float(margin.mean()),
        "fall_margin_sigma_mv": 1e3 * float(margin.std(ddof=1)),
        "wl_sae_mean_ns": 1e9 * float(wl_sae.mean()),
        "wl_sae_sigma_ns": 1e9 * float(wl_sae.std(ddof=1)),
    }


def worst(figures_by_corner, name, sense):
    """(corner, value) of the worst corner for a figure, 'max' or 'min' being worst."""
    if sense not in ("max", "min"):
        raise ModelError(f"sense {sense!r} is neither max nor min")
    if not figures_by_corner:
        raise ModelError("no corners")
    values = {}
    for corner, corner_figures in figures_by_corner.items():
        if name not in corner_figures:
            raise ModelError(f"{corner}: no figure {name}")
        values[corner] = number(corner_figures[name], f"{corner}.{name}")
    pick = max if sense == "max" else min
    value = pick(values.values())
    return min(corner for corner in values if values[corner] == value), value


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Bitline model figures of block tables")
    parser.add_argument("tables", nargs="+")
    args = parser.parse_args(argv)
    results = []
    try:
        for path in args.tables:
            try:
                results.append(figures(load_table(path)))
            except ModelError as error:
                if str(error).startswith(path):
                    raise
                raise ModelError(f"{path}: {error}") from None
    except ModelError as error:
        print(f"bitline_model: error: {error}", file=sys.stderr)
        return 1
    for result in results:
        for name, value in result.items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
