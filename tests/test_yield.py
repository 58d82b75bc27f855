# ==============================================================================
# test_yield.py    Known answers and faults for the mismatch spread
# ==============================================================================

import csv
import importlib.util
import math
import os
import re
import shutil

import pytest

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "yield")
REAL = os.path.join(CASES, "column_tt_sample_1")

# yield is a keyword, so the script is loaded from its path.
_spec = importlib.util.spec_from_file_location("yield_spread", os.path.join(HERE, "..", "scripts", "yield.py"))
spread_script = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(spread_script)


def read_case(path):
    with open(path) as handle:
        return handle.read()


# ------------------------------------------------------------------------------
# Fake output folders
# ------------------------------------------------------------------------------

COLUMN = {"errors": 0, "rbl_diff_mv": 1700.0, "held_margin_mv": 220.0, "fall_margin_mv": 1400.0,
          "kick_mv": 45.0, "clk_sae_ns": 2.3, "wl_sae_ns": 1.1}
MACRO = {"errors": 0, "access_ns": 4.5, "read_energy_pj": 8.0, "sae_delay_ns": 1.5, "wlen_margin_ns": 0.8}


def write_sample(folder, seed, temperature, figures):
    """A run folder made from a real column run, with its seed, temperature and figures replaced."""
    os.makedirs(folder)
    deck = read_case(os.path.join(REAL, "run.sp")).replace(".option seed=1 ", f".option seed={seed} ")
    log = read_case(os.path.join(REAL, "run.log")).replace("TEMP = 27.000000", f"TEMP = {temperature:.6f}")
    post = ""
    for name, value in figures.items():
        line = f"{name} = {value!r}"
        log, count = re.subn(rf"(?m)^{name} = .*$", line, log)
        if not count or name == "errors":
            post += line + "\n"
    for name, text in (("run.sp", deck), ("run.log", log), ("post.log", post)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


def write_set(root, name, rows):
    """One set's output folder and signoff log, with seeds 1 to len(rows)."""
    bench, corner, temperature, _ = spread_script.SETS[name]
    at = " temp=85.0" * (name == "column_ss_85")
    base = os.path.join(root, name, "spec", bench)
    os.makedirs(os.path.join(base, corner + at.replace(" temp=", "_temp_")))
    for seed, changes in enumerate(rows, 1):
        figures = dict(COLUMN if bench == "column" else MACRO) | changes
        write_sample(os.path.join(base, f"{corner}{at.replace(' temp=', '_temp_')}_sample_{seed}"), seed, temperature, figures)
    with open(os.path.join(root, f"{name}.log"), "w") as handle:
        handle.write(f"{bench} {corner}{at} mismatch: errors=0\n{bench} {corner}{at}: errors=0\n")
    return base


FALL = [1400.0, 1300.0, 1500.0]
CLK = [2.3, 2.2, 2.4]
ACCESS = [4.6, 4.9, 4.7]


def write_all(root):
    for name in ("column_ss", "column_fs", "column_ss_85"):
        write_set(root, name, [{"fall_margin_mv": fall, "clk_sae_ns": clk} for fall, clk in zip(FALL, CLK)])
    write_set(root, "macro_ss", [{"access_ns": access, "errors": errors} for access, errors in zip(ACCESS, (0, 2, 1))])


ARGS = ["column_ss=3", "column_fs=3", "column_ss_85=3", "macro_ss=3"]


def run(root, capsys, args=ARGS):
    code = spread_script.main([str(root), *args])
    return code, capsys.readouterr()


# ------------------------------------------------------------------------------
# Real logs
# ------------------------------------------------------------------------------

def test_real_column_run():
    figures = spread_script.read_sample(REAL, "column", 1, 27)
    assert figures == {"errors": 0, "rbl_diff_mv": 1714.39533, "held_margin_mv": 227.4,
                       "fall_margin_mv": 1420.81833, "kick_mv": 47.3964, "clk_sae_ns": 2.25078,
                       "wl_sae_ns": 1.08329}


def test_real_column_run_checks_seed_and_temperature():
    with pytest.raises(spread_script.YieldError, match="seed 1, not 2"):
        spread_script.read_sample(REAL, "column", 2, 27)
    with pytest.raises(spread_script.YieldError, match="ran at 27 C, not 85 C"):
        spread_script.read_sample(REAL, "column", 1, 85)


def test_real_signoff_log():
    path = os.path.join(CASES, "column_tt.log")
    spread_script.check_sim_log(path, "column", "tt")
    with pytest.raises(spread_script.YieldError, match="no summary"):
        spread_script.check_sim_log(path, "column", "ss")


# ------------------------------------------------------------------------------
# Statistics
# ------------------------------------------------------------------------------

def test_spread_known_answer():
    row = spread_script.spread([(1, 1.0), (2, 2.0), (3, 3.0), (4, 4.0)])
    assert row["count"] == 4
    assert row["mean"] == pytest.approx(2.5, rel=1e-12)
    assert row["sigma"] == pytest.approx(math.sqrt(5 / 3), rel=1e-9)
    assert (row["least"], row["least_seed"], row["largest"], row["largest_seed"]) == (1.0, 1, 4.0, 4)


@pytest.mark.parametrize("pairs, least, largest", [
    ([(1, 3.0), (2, 5.0)], (3.0, 1), (5.0, 2)),
    ([(1, 5.0), (2, 3.0)], (3.0, 2), (5.0, 1)),
    ([(1, -2.0), (2, -7.0), (3, 4.0)], (-7.0, 2), (4.0, 3)),
    ([(1, 4.0), (2, -7.0), (3, -2.0)], (-7.0, 2), (4.0, 1)),
])
def test_spread_extremes_in_both_orders(pairs, least, largest):
    row = spread_script.spread(pairs)
    assert (row["least"], row["least_seed"]) == least
    assert (row["largest"], row["largest_seed"]) == largest


def test_spread_needs_two():
    with pytest.raises(spread_script.YieldError):
        spread_script.spread([(1, 3.0)])


def test_correlation_sign():
    assert spread_script.correlation([1.0, 2.0, 4.0], [2.0, 4.0, 8.0]) == pytest.approx(1.0)
    assert spread_script.correlation([1.0, 2.0, 4.0], [8.0, 6.0, 2.0]) == pytest.approx(-1.0)
    assert spread_script.correlation([1.0, 2.0, 3.0], [1.0, 3.0, 2.0]) == pytest.approx(0.5)
    with pytest.raises(spread_script.YieldError):
        spread_script.correlation([1.0, 1.0, 1.0], [2.0, 3.0, 4.0])


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def test_tables(tmp_path, capsys):
    write_all(tmp_path)
    code, output = run(tmp_path, capsys)
    assert code == 0, output.err
    table = (tmp_path / "yield.md").read_text()
    # fall margins 1400, 1300, 1500: mean 1400.0, sigma 100.00 (n-1), least at seed 2
    assert "| column ss 85 C | fall_margin_mv | 1400.0 | 100.00 | 1300.0 | 2 | 1500.0 | 3 |" in table
    # access 4.6, 4.9, 4.7: largest at seed 2, and bit errors 0 + 2 + 1
    assert "| macro ss | access_ns | 4.733 | 0.1528 | 4.600 | 1 | 4.900 | 2 |" in table
    assert "| macro ss | 3 | 3 |  |" in table
    assert "| column fs | 3 | 0 | +1.00 |" in table
    assert output.out.startswith(table)
    with open(tmp_path / "yield.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 12
    assert rows[1]["set"] == "column_ss" and rows[1]["seed"] == "2" and float(rows[1]["fall_margin_mv"]) == 1300.0
    assert rows[10]["set"] == "macro_ss" and float(rows[10]["access_ns"]) == 4.9 and rows[10]["kick_mv"] == ""


def test_missing_run_log_fails(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "column_fs/spec/column/fs_sample_2/run.log").unlink()
    code, output = run(tmp_path, capsys)
    assert code == 1
    assert "fs_sample_2/run.log: missing" in output.err
    assert not (tmp_path / "yield.md").exists() and not (tmp_path / "yield.csv").exists()


def test_missing_figure_fails(tmp_path, capsys):
    write_all(tmp_path)
    post = tmp_path / "macro_ss/spec/macro/ss_sample_3/post.log"
    post.write_text(re.sub(r"(?m)^sae_delay_ns = .*\n", "", post.read_text()))
    code, output = run(tmp_path, capsys)
    assert code == 1 and "ss_sample_3/post.log: no figure sae_delay_ns" in output.err


@pytest.mark.parametrize("value", ["4.7.3e+01", "failed", "nan", ""])
def test_garbled_value_fails(tmp_path, capsys, value):
    write_all(tmp_path)
    log = tmp_path / "column_ss_85/spec/column/ss_temp_85.0_sample_1/run.log"
    log.write_text(re.sub(r"(?m)^kick_mv = .*$", f"kick_mv = {value}", log.read_text()))
    code, output = run(tmp_path, capsys)
    assert code == 1 and "ss_temp_85.0_sample_1/run.log: kick_mv" in output.err


def test_figure_printed_twice_fails(tmp_path, capsys):
    write_all(tmp_path)
    post = tmp_path / "macro_ss/spec/macro/ss_sample_1/post.log"
    post.write_text(post.read_text() + "access_ns = 3.9\n")
    code, output = run(tmp_path, capsys)
    assert code == 1 and "access_ns is printed 2 times" in output.err


def test_unfinished_run_fails(tmp_path, capsys):
    write_all(tmp_path)
    log = tmp_path / "column_ss/spec/column/ss_sample_3/run.log"
    log.write_text(log.read_text().replace("ngspice-45 done", ""))
    code, output = run(tmp_path, capsys)
    assert code == 1 and "ss_sample_3: run.log has no end" in output.err


def test_failed_measure_fails(tmp_path, capsys):
    write_all(tmp_path)
    log = tmp_path / "column_ss/spec/column/ss_sample_1/run.log"
    log.write_text(log.read_text().replace("No. of Data Rows", "meas tran sae_fall_read failed!\nNo. of Data Rows"))
    code, output = run(tmp_path, capsys)
    assert code == 1 and "sae_fall_read failed!" in output.err


def test_missing_sample_fails(tmp_path, capsys):
    write_all(tmp_path)
    shutil.rmtree(tmp_path / "macro_ss/spec/macro/ss_sample_2")
    code, output = run(tmp_path, capsys)
    assert code == 1 and "1 of 3 samples have no run folder (seeds 2)" in output.err
    code, output = run(tmp_path, capsys, ["column_ss=4"])
    assert code == 1 and "seeds 4" in output.err


def test_failed_runs_in_signoff_log_fail(tmp_path, capsys):
    write_all(tmp_path)
    (tmp_path / "column_fs.log").write_text("column fs mismatch: 1 of 3 runs failed: ngspice: Timestep too small\n")
    code, output = run(tmp_path, capsys)
    assert code == 1 and "1 of 3 runs failed" in output.err
    (tmp_path / "column_fs.log").unlink()
    code, output = run(tmp_path, capsys)
    assert code == 1 and "column_fs.log: missing" in output.err


def test_run_without_mismatch_fails(tmp_path, capsys):
    write_all(tmp_path)
    deck = tmp_path / "column_ss/spec/column/ss_sample_2/run.sp"
    deck.write_text(deck.read_text().replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0"))
    code, output = run(tmp_path, capsys)
    assert code == 1 and "mismatch is not on" in output.err


def test_wrong_temperature_fails(tmp_path, capsys):
    write_all(tmp_path)
    log = tmp_path / "column_ss_85/spec/column/ss_temp_85.0_sample_2/run.log"
    log.write_text(log.read_text().replace("TEMP = 85.000000", "TEMP = 0.000000"))
    code, output = run(tmp_path, capsys)
    assert code == 1 and "ran at 0 C, not 85 C" in output.err


# ------------------------------------------------------------------------------
# Block testbench without a post script
# ------------------------------------------------------------------------------

def test_sae_window_set_reads_run_log_only(tmp_path, capsys):
    base = os.path.join(tmp_path, "sae_window_ss", "spec", "sae_window")
    shifts = [0.002, -0.004, 0.001]
    for seed, (clk, shift) in enumerate(zip(CLK, shifts), 1):
        folder = os.path.join(base, f"ss_sample_{seed}")
        write_sample(folder, seed, 0, {"clk_sae_ns": clk, "wl_sae_ns": clk - 1.8, "clkb_sae_ns": clk - 0.2,
                                       "wake_shift_ns": shift, "flip_shift_ns": -shift})
        with open(os.path.join(folder, "post.log")) as handle:
            lines = handle.read()
        os.remove(os.path.join(folder, "post.log"))
        with open(os.path.join(folder, "run.log")) as handle:
            log = handle.read().replace("ngspice-45 done", "")
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(log + lines + "Note: Simulation executed from .control section \n")
    with open(os.path.join(tmp_path, "sae_window_ss.log"), "w") as handle:
        handle.write("sae_window ss mismatch: clk_sae_ns=2.2..2.4\n")

    code, out = run(tmp_path, capsys, ["sae_window_ss=3"])
    assert code == 0, out.err
    assert "| sae_window ss | 3 |  |  |" in out.out
    assert "| sae_window ss | wake_shift_ns | -0.000 | 0.0032 | -0.004 | 2 | 0.002 | 1 |" in out.out
    assert "| sae_window ss | flip_shift_ns | 0.000 | 0.0032 | -0.002 | 1 | 0.004 | 2 |" in out.out
