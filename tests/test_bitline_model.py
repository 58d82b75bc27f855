# ==============================================================================
# test_bitline_model.py    Known answers for the bitline model
# ==============================================================================

import copy
import json
import math
import os
import subprocess
import sys

import numpy as np
import pytest
from scipy import stats

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bitline_model  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "bitline_model.py")
CASES = os.path.join(os.path.dirname(__file__), "cases", "bitline_model")
VDDP = 1.6
REFN = 1.35
KICK = 0.01
CURRENT = 50e-6
CAPACITANCE = 50e-15
RISE = 0.2e-9
RAMP = 1.25 * RISE
T_SAE = 1.2e-9


# ------------------------------------------------------------------------------
# Synthetic block tables
# ------------------------------------------------------------------------------

def flat_table(leak=0.0, sigma_rel=0.0, macro=0.0, offset=0.0, noise=0.0):
    """Constant read current on a constant capacitance, driven in proportion to the wordline."""
    points = 9
    return {
        "corner": "tt", "vddp": VDDP, "refn": REFN, "kick": KICK,
        "v": np.linspace(0.0, VDDP, points).tolist(),
        "i_cell": [CURRENT] * points, "i_held": [0.0] * points, "i_leak": [leak] * points,
        "n_leak": 15, "c_rbl": [CAPACITANCE] * points, "c_refn": [CAPACITANCE] * points,
        "refn_droop": [0.0] * points,
        "v_wl": np.linspace(0.0, VDDP, points).tolist(), "wl_drive": np.linspace(0.0, 1.0, points).tolist(),
        "i_cell_sigma_rel": sigma_rel,
        "t_wl_rise": RISE, "t_clk_wl": 1.5e-9, "t_wl_sae": T_SAE, "t_wl_sae_sigma": macro,
        "t_clk_sae_sigma": 0.3e-9, "t_sae_dout": 1.0e-9,
        "offset_sigma": offset, "offset_source": "test", "noise_sigma": noise, "noise_source": "test",
        "transistor": {"t_wl_sae": T_SAE, "rbl_fall_at_sae": 0.5, "rbl_held_at_sae": 1.5, "refn_at_sae": REFN},
    }


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return json.load(handle)


@pytest.fixture(scope="module")
def good_figures():
    return bitline_model.figures(bitline_model.load_table(os.path.join(CASES, "good.json")))


# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------

def test_constant_current_gives_linear_ramp():
    table = bitline_model.validate_table(flat_table())
    waveform = bitline_model.Waveform(table, 2e-9)
    slope = CURRENT / CAPACITANCE
    for t in (0.5e-9, 1.0e-9, 2.0e-9):
        assert waveform.voltage(t) == pytest.approx(VDDP - slope * t, rel=1e-6)

    # a quarter of the ramp's charge is drawn before its 50 % point
    assert waveform.voltage(0.0) == pytest.approx(VDDP - slope * RAMP / 8, rel=1e-7)
    assert waveform.voltage(-RAMP / 2) == VDDP
    assert waveform.voltage(-RAMP / 4) == pytest.approx(VDDP - slope * RAMP / 32, rel=1e-7)


def test_full_drive_starts_with_the_wordline():
    table = flat_table()
    table["wl_drive"] = [1.0] * len(table["v_wl"])
    waveform = bitline_model.Waveform(bitline_model.validate_table(table), 2e-9)
    slope = CURRENT / CAPACITANCE
    for t in (-RAMP / 4, 0.0, 0.5e-9, 2.0e-9):
        assert waveform.voltage(t) == pytest.approx(VDDP - slope * (t + RAMP / 2), rel=1e-6)
    assert waveform.voltage(-RAMP / 2) == VDDP
    assert waveform.charge(1e-9) == pytest.approx(CURRENT * (1e-9 + RAMP / 2), rel=1e-6)


def step_table(threshold, held=0.0):
    """Drive that is 0 below threshold and 1 above, across a step of 1 uV."""
    table = flat_table()
    table["i_held"] = [held] * len(table["v"])
    levels = sorted({0.0, threshold - 1e-6, threshold + 1e-6, 0.9 * VDDP, VDDP, 0.1 * VDDP})
    table["v_wl"] = levels
    table["wl_drive"] = [0.0 if level < threshold else 1.0 for level in levels]
    return bitline_model.validate_table(table)


@pytest.mark.parametrize("share", [0.25, 0.5, 0.75])
def test_drive_step_delays_the_current(share):
    waveform = bitline_model.Waveform(step_table(share * VDDP), 2e-9)
    slope = CURRENT / CAPACITANCE
    delay = share * RAMP
    begin = -RAMP / 2 + delay
    assert waveform.voltage(begin - 0.01 * RAMP) == VDDP
    for t in (begin + 0.1 * RAMP, 0.5e-9, 2.0e-9):
        assert waveform.voltage(t) == pytest.approx(VDDP - slope * (t - begin), rel=1e-4)


def test_step_at_a_quarter_waits_a_quarter_of_the_ramp():
    full = flat_table()
    full["wl_drive"] = [1.0] * len(full["v_wl"])
    full = bitline_model.Waveform(bitline_model.validate_table(full), 1e-9)
    late = bitline_model.Waveform(step_table(0.25 * VDDP), 1e-9)
    slope = CURRENT / CAPACITANCE
    delay = (late.voltage(1e-9) - full.voltage(1e-9)) / slope
    assert delay == pytest.approx(RAMP / 4, rel=0.02)


def test_held_cell_follows_the_drive():
    table = flat_table()
    table["i_held"] = [CURRENT] * len(table["v"])
    waveform = bitline_model.Waveform(bitline_model.validate_table(table), 1e-9, held=True)
    assert waveform.voltage(0.0) == pytest.approx(VDDP - CURRENT * RAMP / 8 / CAPACITANCE, rel=1e-7)
    waveform = bitline_model.Waveform(step_table(0.5 * VDDP, held=CURRENT), 1e-9, held=True)
    assert waveform.voltage(-0.01 * RAMP) == VDDP
    assert waveform.voltage(1e-9) == pytest.approx(VDDP - CURRENT * 1e-9 / CAPACITANCE, rel=1e-4)


def test_known_figures_of_constant_current():
    delta = VDDP - REFN + KICK
    t_early = CAPACITANCE * delta / CURRENT
    figures = bitline_model.figures(flat_table(sigma_rel=0.1, macro=0.1e-9, offset=5e-3, noise=1e-3))
    swing = CURRENT * T_SAE / CAPACITANCE
    assert figures["swing_fall_mv"] == pytest.approx(1e3 * swing, rel=1e-6)
    assert figures["rbl_diff_mv"] == pytest.approx(1e3 * swing, rel=1e-6)
    assert figures["margin_fall_mv"] == pytest.approx(1e3 * (REFN - KICK - VDDP + swing), rel=1e-6)
    assert figures["margin_held_mv"] == pytest.approx(1e3 * (VDDP - REFN - KICK), rel=1e-6)
    assert figures["t_early_ns"] == pytest.approx(1e9 * t_early, rel=1e-6)
    assert figures["slope_v_per_ns"] == pytest.approx(1e-9 * CURRENT / CAPACITANCE, rel=1e-6)

    # each spread in time, and the window over all four
    slope = CURRENT / CAPACITANCE
    terms = np.array([0.1e-9, 0.1 * t_early, 5e-3 / slope, 1e-3 / slope])
    assert figures["sigma_macro_ns"] == pytest.approx(1e9 * terms[0], rel=1e-9)
    assert figures["sigma_cell_ns"] == pytest.approx(1e9 * terms[1], rel=1e-6)
    assert figures["sigma_column_ns"] == pytest.approx(1e9 * terms[2], rel=1e-6)
    assert figures["sigma_read_ns"] == pytest.approx(1e9 * terms[3], rel=1e-6)
    window = (T_SAE - t_early) / np.sqrt(np.sum(terms ** 2))
    assert figures["window_sigma"] == pytest.approx(window, rel=1e-6)
    assert figures["read_error_rate"] == pytest.approx(stats.norm.sf(window), rel=1e-5)

    assert figures["access_ns"] == pytest.approx(1.5 + 1.2 + 1.0, rel=1e-12)
    assert figures["access_3sigma_ns"] == pytest.approx(1.5 + 1.2 + 1.0 + 0.9, rel=1e-12)


def test_leakage_counts_every_unselected_cell():
    leak = 2e-9
    figures = bitline_model.figures(flat_table(leak=leak))
    held = VDDP - 15 * leak * (T_SAE + RAMP / 2) / CAPACITANCE
    assert figures["margin_held_mv"] == pytest.approx(1e3 * (held - REFN - KICK), rel=1e-6)


def test_cell_term_matches_reintegration():
    table = bitline_model.load_table(os.path.join(CASES, "good.json"))
    sigma = table["i_cell_sigma_rel"]
    figures = bitline_model.figures(table)
    crossing = {scale: bitline_model.early_edge(table, 1e-9, scale=scale).crossing
                for scale in (1 - sigma, 1.0, 1 + sigma)}
    low = 1e9 * (crossing[1 - sigma] - crossing[1.0])
    central = 1e9 * (crossing[1 - sigma] - crossing[1 + sigma]) / 2
    assert figures["sigma_cell_ns"] == pytest.approx(low, rel=0.06)
    assert figures["sigma_cell_ns"] == pytest.approx(central, rel=0.01)


def test_swing_error_against_transistor():
    table = flat_table()
    swing = CURRENT * T_SAE / CAPACITANCE
    transistor = table["transistor"]
    transistor["rbl_fall_at_sae"] = VDDP - swing / 1.04
    transistor["rbl_held_at_sae"] = transistor["rbl_fall_at_sae"] + swing
    assert bitline_model.figures(table)["swing_error_pct"] == pytest.approx(4.0, rel=1e-5)

    transistor["rbl_fall_at_sae"] = VDDP - swing
    transistor["rbl_held_at_sae"] = transistor["rbl_fall_at_sae"] + swing / 1.06
    assert bitline_model.figures(table)["swing_error_pct"] == pytest.approx(6.0, rel=1e-5)


# ------------------------------------------------------------------------------
# Error rate and macro share
# ------------------------------------------------------------------------------

BASE = bitline_model.Spread(window=1.2e-9, slope=1e9, macro=0.2e-9, cell=0.02e-9, offset=5e-3,
                            noise=1e-3, held_margin=0.2, held_slope=-2e6)


def spread(**changes):
    return bitline_model.Spread(**{**BASE.__dict__, **changes})


def test_error_rate_is_gaussian_tail():
    total = math.sqrt(0.2e-9 ** 2 + 0.02e-9 ** 2 + 5e-12 ** 2 + 1e-12 ** 2)
    assert bitline_model.read_error_rate(BASE) == pytest.approx(stats.norm.sf(1.2e-9 / total), rel=1e-6)

    # the held read is the worse one here
    held = spread(window=3e-9, held_margin=0.02)
    total = math.sqrt(5e-3 ** 2 + 1e-3 ** 2 + (2e6 * 0.2e-9) ** 2)
    assert bitline_model.read_error_rate(held) == pytest.approx(stats.norm.sf(0.02 / total), rel=1e-6)

    deep = spread(window=7.5e-9)
    assert bitline_model.read_error_rate(deep) == pytest.approx(stats.norm.sf(7.5 / 0.2 / math.hypot(
        1, 0.02 / 0.2, 5e-3 / 0.2, 1e-3 / 0.2)), rel=1e-6)
    assert 0 < bitline_model.read_error_rate(deep) < 1e-250


@pytest.mark.parametrize("term", ["macro", "cell", "offset", "noise"])
def test_every_term_raises_the_rate(term):
    raised = spread(**{term: 3 * getattr(BASE, term)})
    assert bitline_model.read_error_rate(raised) > bitline_model.read_error_rate(BASE)
    assert bitline_model.macro_fail_share(raised) > bitline_model.macro_fail_share(BASE)


def test_macro_term_counts_once_per_macro():
    alone = spread(cell=0.0, offset=0.0, noise=0.0, held_slope=0.0, window=1.6e-9)
    rate = bitline_model.read_error_rate(alone)
    assert rate == pytest.approx(stats.norm.sf(8.0), rel=1e-9)
    assert bitline_model.macro_fail_share(alone) == pytest.approx(rate, rel=1e-9)

    # nearly alone goes through the quadrature
    nearly = spread(cell=2e-15, offset=0.0, noise=0.0, held_slope=0.0, window=1.6e-9)
    assert bitline_model.macro_fail_share(nearly) == pytest.approx(rate, rel=1e-3)


def test_cell_term_counts_for_every_cell():
    alone = spread(macro=0.0, offset=0.0, noise=0.0, cell=0.2e-9, window=1.2e-9)
    rate = bitline_model.read_error_rate(alone)
    assert rate == pytest.approx(stats.norm.sf(6.0), rel=1e-9)
    assert bitline_model.macro_fail_share(alone) == pytest.approx(256 * rate, rel=1e-5)


def test_offset_counts_for_every_column():
    alone = spread(macro=0.0, cell=0.0, noise=0.0, offset=0.2, window=1.2e-9, held_margin=2.0)
    rate = bitline_model.read_error_rate(alone)
    assert bitline_model.macro_fail_share(alone) == pytest.approx(16 * rate, rel=1e-5)


@pytest.mark.parametrize("margin, macro, column, cell", [
    (2.0, 1.0, 0.3, 0.5), (3.0, 0.2, 0.8, 0.4), (3.5, 0.3, 0.2, 0.9)])
def test_share_matches_drawn_macros(margin, macro, column, cell):
    rng = np.random.default_rng(7)
    count = 20000
    value = (macro * rng.standard_normal((count, 1, 1)) + column * rng.standard_normal((count, 16, 1))
             + cell * rng.standard_normal((count, 16, 16)))
    drawn = np.mean(np.any(value > margin, axis=(1, 2)))
    share = bitline_model.fail_share(margin, macro, column, cell)
    assert share == pytest.approx(drawn, abs=5 * math.sqrt(share * (1 - share) / count))


@pytest.mark.parametrize("u", [0.0, 3.0, 8.0])
def test_column_share_is_continuous_between_methods(u):
    # both sides of the switch between the two integrals, against a ratio step of 1e-6
    below = bitline_model.column_fail(u, 1 - 1e-6, 1.0)
    above = bitline_model.column_fail(u, 1 + 1e-6, 1.0)
    assert below == pytest.approx(above, rel=1e-4)


def test_share_of_tiny_column_rate():
    rate = stats.norm.sf(8.0)
    assert bitline_model.fail_share(8.0, 1e-5, 1.0, 1e-7) == pytest.approx(16 * rate, rel=1e-3)
    assert bitline_model.fail_share(8.0, 1e-5, 1e-5, 1.0) == pytest.approx(256 * rate, rel=1e-3)


# ------------------------------------------------------------------------------
# Column samples
# ------------------------------------------------------------------------------

def test_predicted_margin_spread_of_flat_current():
    figures = bitline_model.figures(flat_table(sigma_rel=0.05, macro=0.2e-9))
    slope = CURRENT / CAPACITANCE
    swing = slope * T_SAE
    expected = math.hypot(slope * 0.2e-9, 0.05 * swing)
    assert figures["fall_margin_mean_mv"] == pytest.approx(1e3 * (REFN - KICK - VDDP + swing), rel=0.01)
    assert figures["fall_margin_sigma_mv"] == pytest.approx(1e3 * expected, rel=0.02)
    assert figures["wl_sae_mean_ns"] == pytest.approx(1.2, abs=0.01)
    assert figures["wl_sae_sigma_ns"] == pytest.approx(0.2, rel=0.02)


def test_predict_sample_reproduces_an_early_sae():
    table = flat_table()
    slope = CURRENT / CAPACITANCE
    early = 0.5e-9
    assert bitline_model.predict_sample(table, early) == pytest.approx(
        1e3 * (REFN - KICK - VDDP + slope * early), rel=1e-6)
    assert bitline_model.predict_sample(table, 0.2e-9) < 0


def test_accept_intervals_for_ten_samples():
    samples = np.linspace(-1, 1, 10)
    result = bitline_model.accept(0.0, 1.0, samples)
    assert result["mean_high"] == pytest.approx(2.2622 / math.sqrt(10), rel=1e-4)
    assert result["sigma_low"] == pytest.approx(math.sqrt(2.7004 / 9), rel=1e-4)
    assert result["sigma_high"] == pytest.approx(math.sqrt(19.023 / 9), rel=1e-4)


def test_accept_passes_predicted_and_fails_twice_sigma():
    rng = np.random.default_rng(11)
    assert bitline_model.accept(800.0, 200.0, rng.normal(800.0, 200.0, 40))["accepted"]
    wide = bitline_model.accept(800.0, 200.0, rng.normal(800.0, 400.0, 40))
    assert not wide["sigma_inside"] and not wide["accepted"]


@pytest.mark.parametrize("samples", [[1.0, 2.0], [1.0, float("nan"), 2.0], ["a", "b", "c"]])
def test_accept_fails_on_too_few_or_garbled_samples(samples):
    with pytest.raises(bitline_model.ModelError):
        bitline_model.accept(0.0, 1.0, samples)


@pytest.mark.parametrize("sense, expected", [("max", ("ss", 2.0)), ("min", ("fs", 1.0))])
def test_worst_corner_in_both_orders(sense, expected):
    forward = {"fs": {"x": 1.0}, "ss": {"x": 2.0}}
    backward = {"ss": {"x": 2.0}, "fs": {"x": 1.0}}
    assert bitline_model.worst(forward, "x", sense) == expected
    assert bitline_model.worst(backward, "x", sense) == expected


def test_worst_fails_without_the_figure():
    with pytest.raises(bitline_model.ModelError):
        bitline_model.worst({"ss": {"x": 1.0}, "tt": {}}, "x", "max")


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["missing_key.json", "garbled.json", "unsorted.json", "truncated.json",
                                  "absent.json"])
def test_bad_table_fails(name):
    with pytest.raises(bitline_model.ModelError):
        bitline_model.load_table(os.path.join(CASES, name))


def short(table):
    for key in bitline_model.CURVE_KEYS:
        table[key] = table[key][:4]


def unequal(table):
    table["i_leak"] = table["i_leak"][:-1]


def narrow(table):
    table["v"] = [value * 0.9 for value in table["v"]]


def negative_capacitance(table):
    table["c_refn"][2] = -1e-15


def infinite(table):
    table["vddp"] = float("inf")


def no_transistor_key(table):
    del table["transistor"]["refn_at_sae"]


def text_number(table):
    table["kick"] = "0.01"


def no_wordline_levels(table):
    del table["v_wl"]


def no_drive(table):
    del table["wl_drive"]


def unsorted_wordline(table):
    table["v_wl"][3], table["v_wl"][4] = table["v_wl"][4], table["v_wl"][3]


def narrow_wordline(table):
    table["v_wl"] = [value * 0.9 for value in table["v_wl"]]


def garbled_drive(table):
    table["wl_drive"][12] = "0.2o"


def not_finite_drive(table):
    table["wl_drive"][12] = float("nan")


def short_drive(table):
    table["v_wl"] = table["v_wl"][:4]
    table["wl_drive"] = table["wl_drive"][:4]


def unequal_drive(table):
    table["wl_drive"] = table["wl_drive"][:-1]


def negative_drive(table):
    table["wl_drive"][2] = -0.01


def drive_above_one(table):
    table["wl_drive"][-2] = 1.06


def drive_not_one_at_top(table):
    table["wl_drive"] = [value * 0.9 for value in table["wl_drive"]]


@pytest.mark.parametrize("change", [short, unequal, narrow, negative_capacitance, infinite, no_transistor_key,
                                    text_number, no_wordline_levels, no_drive, unsorted_wordline,
                                    narrow_wordline, garbled_drive, not_finite_drive, short_drive, unequal_drive,
                                    negative_drive, drive_above_one, drive_not_one_at_top])
def test_bad_values_fail(change):
    table = copy.deepcopy(read_case("good.json"))
    change(table)
    with pytest.raises(bitline_model.ModelError):
        bitline_model.validate_table(table)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

NAMES = ["swing_fall_mv", "rbl_diff_mv", "margin_fall_mv", "margin_held_mv", "t_early_ns", "slope_v_per_ns",
         "sigma_macro_ns", "sigma_cell_ns", "sigma_column_ns", "sigma_read_ns", "window_sigma",
         "held_margin_sigma", "read_error_rate", "macro_fail_share", "access_ns", "access_3sigma_ns",
         "swing_error_pct", "refn_drop_mv", "fall_margin_mean_mv", "fall_margin_sigma_mv",
         "wl_sae_mean_ns", "wl_sae_sigma_ns"]


def test_command_prints_every_figure(good_figures, capsys):
    assert bitline_model.main([os.path.join(CASES, "good.json")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    assert list(good_figures) == NAMES
    for line in lines:
        assert math.isfinite(float(line.split(" = ")[1]))


@pytest.mark.parametrize("name", ["missing_key.json", "garbled.json", "unsorted.json", "truncated.json",
                                  "absent.json"])
def test_command_fails_on_bad_table(name, capsys):
    assert bitline_model.main([os.path.join(CASES, name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.strip().splitlines()) == 1


def test_command_prints_nothing_when_a_later_table_fails(capsys):
    assert bitline_model.main([os.path.join(CASES, "good.json"), os.path.join(CASES, "garbled.json")]) == 1
    assert capsys.readouterr().out == ""


def test_script_exits_non_zero():
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "unsorted.json")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "ascending" in result.stderr


# ------------------------------------------------------------------------------
# REFN following the bitline
# ------------------------------------------------------------------------------

def test_refn_droop_moves_margin_and_early_edge():
    flat = bitline_model.figures(flat_table())
    table = flat_table()
    table["refn_droop"] = [0.05] * len(table["v"])
    dropped = bitline_model.figures(table)
    assert dropped["margin_fall_mv"] == pytest.approx(flat["margin_fall_mv"] - 50, abs=1e-6)
    assert dropped["margin_held_mv"] == pytest.approx(flat["margin_held_mv"] + 50, abs=1e-6)
    # 50 mV more to fall at the constant slope
    assert dropped["t_early_ns"] - flat["t_early_ns"] == pytest.approx(0.05 / (CURRENT / CAPACITANCE) * 1e9, rel=1e-4)


def test_refn_following_slows_the_opening():
    table = flat_table()
    # REFN falls by a tenth of the bitline's fall below the precharge level
    table["refn_droop"] = (0.1 * (VDDP - np.array(table["v"]))).tolist()
    figures = bitline_model.figures(table)
    flat = bitline_model.figures(flat_table())
    assert figures["slope_v_per_ns"] == pytest.approx(0.9 * flat["slope_v_per_ns"], rel=1e-3)
    level = REFN - KICK - 0.1 * VDDP
    assert figures["t_early_ns"] * 1e-9 * (CURRENT / CAPACITANCE) == pytest.approx(VDDP - level / 0.9, rel=1e-3)


def test_refn_droop_missing_or_large_fails():
    table = flat_table()
    del table["refn_droop"]
    with pytest.raises(bitline_model.ModelError, match="refn_droop"):
        bitline_model.validate_table(table)
    table = flat_table()
    table["refn_droop"] = [VDDP] * len(table["v"])
    with pytest.raises(bitline_model.ModelError, match="refn_droop"):
        bitline_model.validate_table(table)
