# ==============================================================================
# test_convergence.py    Known answers for the convergence comparison
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import convergence  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "convergence")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ------------------------------------------------------------------------------
# Reference decks and configuration
# ------------------------------------------------------------------------------

def test_reference_deck_limits_the_step():
    deck = "* title\nvclk a 0 1\n.tran 0.5n {tedge + 67*tck}\n.control\nrun\n.endc\n"
    assert ".tran 0.05n {tedge + 67*tck} 0 0.05n\n" in convergence.reference_deck(deck)


def test_reference_deck_drops_bypass():
    deck = "* title\n.option bypass=1\n.tran 0.5n 10n\n"
    assert "bypass" not in convergence.reference_deck(deck)
    assert "bypass" not in convergence.reference_deck(deck.replace(".option", ".OPTIONS"))


def test_reference_deck_needs_one_transient():
    with pytest.raises(convergence.ConvergenceError):
        convergence.reference_deck("* title\nvclk a 0 1\n")
    with pytest.raises(convergence.ConvergenceError):
        convergence.reference_deck("* title\n.tran 1n 10n\n.tran 1n 20n\n")


def test_reference_config_tightens_and_moves_decks():
    text = convergence.reference_config(read_case("signoff.toml"), "build/convergence")
    assert 'options = "klu reltol=1e-4"' in text
    assert 'deck    = "build/convergence/benches/macro.sp"' in text
    assert 'deck = "build/convergence/benches/column.sp"' in text
    assert "[[fault]]" not in text and "read_enable_gate" not in text
    assert "[[bench]]" in text and 'name = "column"' in text


def test_reference_config_needs_options():
    with pytest.raises(convergence.ConvergenceError):
        convergence.reference_config('[[bench]]\nname = "column"\n', "build/convergence")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_figures_are_read_from_both_logs():
    run = "kick_mv = 5.346e+01\nrbl_held             =  1.8\n"
    post = "errors = 0\n"
    found = convergence.read_figures([run, post], ["kick_mv", "errors"])
    assert found == {"kick_mv": pytest.approx(53.46), "errors": 0}


def test_missing_figure_fails():
    with pytest.raises(convergence.ConvergenceError, match="kick_mv"):
        convergence.read_figures(["errors = 0\n"], ["kick_mv", "errors"])


def test_garbled_figure_fails():
    with pytest.raises(convergence.ConvergenceError, match="not a number"):
        convergence.read_figures(["kick_mv = 5.3x\n"], ["kick_mv"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(convergence.ConvergenceError, match="no log"):
        convergence.run_figures(str(tmp_path), ["errors"])


# ------------------------------------------------------------------------------
# Agreement
# ------------------------------------------------------------------------------

def test_level_agrees_within_two_percent_either_side():
    assert convergence.agrees("level", 101.9, 100.0)
    assert convergence.agrees("level", 98.1, 100.0)
    assert not convergence.agrees("level", 102.1, 100.0)
    assert not convergence.agrees("level", 97.9, 100.0)
    assert not convergence.agrees("level", 50.0, 100.0)


def test_time_agrees_within_twenty_picoseconds_either_side():
    assert convergence.agrees("time", 3.919, 3.900)
    assert convergence.agrees("time", 3.881, 3.900)
    assert not convergence.agrees("time", 3.921, 3.900)
    assert not convergence.agrees("time", 3.879, 3.900)


def test_counts_must_be_equal():
    assert convergence.agrees("count", 0, 0)
    assert not convergence.agrees("count", 1, 0)
    assert not convergence.agrees("count", 0, 1)


def test_compare_flags_the_figure_that_moved():
    figures = {"errors": 0, "rbl_diff_mv": 1805.0, "held_margin_mv": 241.3,
               "fall_margin_mv": 1537.0, "kick_mv": 53.5}
    reference = dict(figures, kick_mv=75.4)
    rows = {name: ok for name, _, _, _, ok in convergence.compare("column", figures, reference)}
    assert rows == {"errors": True, "rbl_diff_mv": True, "held_margin_mv": True,
                    "fall_margin_mv": True, "kick_mv": False}
    difference = {name: text for name, _, _, text, _ in convergence.compare("column", figures, reference)}
    assert difference["kick_mv"] == "-29.05 %"
