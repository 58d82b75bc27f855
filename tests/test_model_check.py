# ==============================================================================
# test_model_check.py    Known answers for the model against the samples
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bitline_model  # noqa: E402
import model_check  # noqa: E402
from model_check import CheckError  # noqa: E402

TABLE = os.path.join(os.path.dirname(__file__), "cases", "bitline_model", "good.json")


@pytest.fixture(scope="module")
def table():
    return bitline_model.load_table(TABLE)


def write_samples(path, margins, wl_sae, name="column_ss"):
    lines = ["set,seed,fall_margin_mv,wl_sae_ns"]
    lines += [f"{name},{seed},{margin:.6f},{time:.6f}"
              for seed, (margin, time) in enumerate(zip(margins, wl_sae), start=1)]
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def drawn(table, scale=1.0, count=40):
    """Samples with the model's own mean and scale times its sigma."""
    predicted = model_check.margin_samples(table)
    unit = np.random.default_rng(7).standard_normal(count)
    unit = (unit - unit.mean()) / unit.std(ddof=1)
    margins = predicted.mean() + scale * predicted.std(ddof=1) * unit
    wl_sae = 1e9 * (table["t_wl_sae"] + scale * table["t_wl_sae_sigma"] * unit)
    return margins, wl_sae


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_kick_is_added_back(table):
    _, margin = bitline_model.predicted_samples(table)
    assert model_check.margin_samples(table).mean() == pytest.approx(1e3 * (margin.mean() + table["kick"]))


def test_samples_from_the_model_are_accepted(table, tmp_path):
    samples = model_check.load_samples(write_samples(tmp_path / "y.csv", *drawn(table)))
    rows = model_check.compare(table, samples, "column_ss")
    assert [result["accepted"] for *_, result in rows] == [True, True]


def test_twice_the_sigma_is_rejected(table, tmp_path):
    samples = model_check.load_samples(write_samples(tmp_path / "y.csv", *drawn(table, scale=2.0)))
    rows = model_check.compare(table, samples, "column_ss")
    assert [result["sigma_inside"] for *_, result in rows] == [False, False]


def test_shifted_mean_is_rejected(table, tmp_path):
    margins, wl_sae = drawn(table)
    sigma = model_check.margin_samples(table).std(ddof=1)
    samples = model_check.load_samples(write_samples(tmp_path / "y.csv", margins - sigma, wl_sae))
    rows = model_check.compare(table, samples, "column_ss")
    assert not rows[0][3]["mean_inside"]
    assert rows[1][3]["mean_inside"]


def test_one_sample_follows_its_own_timing(table, tmp_path):
    nominal = 1e9 * table["t_wl_sae"]
    samples = model_check.load_samples(write_samples(tmp_path / "y.csv", [900.0, 900.0], [nominal, nominal - 0.2]))
    _, on_time = model_check.one_sample(table, samples, "column_ss", 1)
    _, early = model_check.one_sample(table, samples, "column_ss", 2)
    assert early < on_time
    assert on_time == pytest.approx(bitline_model.predict_sample(table, table["t_wl_sae"]) + 1e3 * table["kick"])


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    with pytest.raises(CheckError):
        model_check.load_samples(str(tmp_path / "absent.csv"))


@pytest.mark.parametrize("text", [
    "set,seed,fall_margin_mv\ncolumn_ss,1,12.x\n",
    "set,seed,fall_margin_mv\ncolumn_ss,one,12\n",
    "set,seed,fall_margin_mv\ncolumn_ss,1,nan\n",
    "set,seed,fall_margin_mv\ncolumn_ss,1,12\ncolumn_ss,1,13\n",
    "figure,value\nfall,12\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "y.csv"
    path.write_text(text)
    with pytest.raises(CheckError):
        model_check.load_samples(str(path))


def test_missing_set_figure_or_seed_fails(table, tmp_path):
    samples = model_check.load_samples(write_samples(tmp_path / "y.csv", *drawn(table)))
    with pytest.raises(CheckError, match="no samples"):
        model_check.compare(table, samples, "column_fs")
    with pytest.raises(CheckError, match="no sample 99"):
        model_check.one_sample(table, samples, "column_ss", 99)
    path = tmp_path / "z.csv"
    path.write_text("set,seed,fall_margin_mv\ncolumn_ss,1,900\ncolumn_ss,2,910\ncolumn_ss,3,920\n")
    with pytest.raises(CheckError, match="wl_sae_ns"):
        model_check.compare(table, model_check.load_samples(str(path)), "column_ss")


def test_command_line_fails_on_a_bad_table(tmp_path, capsys):
    samples = write_samples(tmp_path / "y.csv", [900.0, 910.0, 920.0], [1.0, 1.1, 1.2])
    assert model_check.main([samples, f"column_ss={tmp_path / 'absent.json'}"]) == 1
    assert "model_check: error" in capsys.readouterr().err
