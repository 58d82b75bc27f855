# ==============================================================================
# test_model_bench.py    Known answers for the model bench's parsing
# ==============================================================================

import math
import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases" / "model_bench"
FIXTURES = Path(__file__).parent / "fixtures" / "model_bench"
VDD = 1.8
VDDA = 1.8


# ------------------------------------------------------------------------------
# Settings and deck templates
# ------------------------------------------------------------------------------

def environment(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "ss",
            "SIGNOFF_VDD": "1.62", "SIGNOFF_VDDA": "1.62"}


def test_settings_read_from_signoff(tmp_path):
    settings = model_bench.settings_from(environment(tmp_path))
    assert settings["vdd"] == 1.62 and settings["corner"] == "ss"


def test_settings_missing_fail(tmp_path):
    given = environment(tmp_path)
    del given["SIGNOFF_HEADER"]
    with pytest.raises(BenchError, match="SIGNOFF_HEADER"):
        model_bench.settings_from(given)
    given = environment(tmp_path) | {"SIGNOFF_VDD": "high"}
    with pytest.raises(BenchError):
        model_bench.settings_from(given)


def test_main_without_signoff_fails(monkeypatch, capsys):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert model_bench.main([]) == 1
    assert "model_bench:" in capsys.readouterr().err


def test_schematic_column_fails(tmp_path):
    settings = model_bench.settings_from(environment(tmp_path))
    (tmp_path / "cells.spice").write_text(".subckt column rbl vss\nxcell0 wbl wblb rbl 0 0 vdda vss bitcell\n.ends\n")
    with pytest.raises(BenchError, match="extraction"):
        model_bench.run(settings)


COPIES = "".join(f"copy {index} clkb_sae_ns {2.8 + 0.01 * index:g} clk_sae_ns {3.1 + 0.01 * index:g}\n"
                 for index in range(1, 13))


def test_copy_times_known_answer():
    clkb_sae, clk_sae = model_bench.copy_times("note\n" + COPIES)
    assert clkb_sae[0] == pytest.approx(2.81e-9)
    assert clk_sae[-1] == pytest.approx(3.22e-9)
    assert model_bench.spread(clkb_sae, "x") == pytest.approx(np.std(2.8e-9 + 1e-11 * np.arange(1, 13), ddof=1))


@pytest.mark.parametrize("text", [
    COPIES.replace("copy 7 ", "copy 6 "),
    "".join(COPIES.split("\n", 1)[1:]),
    COPIES.replace("clk_sae_ns 3.15", "clk_sae_ns nan"),
    COPIES.replace("clkb_sae_ns 2.83", "clkb_sae_ns -2.83"),
    "",
])
def test_copy_times_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        model_bench.copy_times(text)


def test_fill_needs_every_mark():
    assert model_bench.fill("v @a@ @b@", {"a": 1, "b": "x"}, "t") == "v 1 x"
    with pytest.raises(BenchError, match="no @c@"):
        model_bench.fill("v @a@", {"a": 1, "c": 2}, "t")
    with pytest.raises(BenchError, match="@b@"):
        model_bench.fill("v @a@ @b@", {"a": 1}, "t")


@pytest.mark.parametrize("name, marks", [
    ("cell_curves.sp", ("header", "netlist", "points", "wl_points", "top", "refn")),
    ("cell_mismatch.sp", ("seed", "header", "netlist", "level")),
    ("capacitance.sp", ("header", "netlist", "bias", "points", "top", "refn", "frequency")),
    ("amp_noise.sp", ("header", "netlist", "bias", "level", "hold", "per_decade", "low", "high")),
])
def test_templates_take_their_marks(name, marks):
    deck = model_bench.fill(model_bench.template(name), {mark: "1" for mark in marks}, name)
    assert deck.startswith("* ") and "set num_threads=1" in deck


def test_noise_deck_leaves_klu():
    deck = model_bench.template("amp_noise.sp")
    assert deck.index(".option sparse") > deck.index('.include "@header@"')


def test_mismatch_seed_comes_before_header():
    deck = model_bench.template("cell_mismatch.sp")
    assert deck.index(".option seed=@seed@") < deck.index('.include "@header@"') < deck.index(".param MC_MM_SWITCH=1")


# ------------------------------------------------------------------------------
# Column bench cut
# ------------------------------------------------------------------------------

def cut(text):
    return model_bench.cut_column_bench(text, "/run/header.spice", "/run/cells.spice",
                                        model_bench.COLUMN_BENCH.parent, "wave.txt")


def test_column_bench_cut_to_three_cycles():
    deck = cut(model_bench.COLUMN_BENCH.read_text())
    lines = deck.split("\n")
    assert lines[1] == '.include "/run/header.spice"' and lines[2] == '.include "/run/cells.spice"'
    assert ".tran 0.5n {tedge + 3*tck}" in deck and "60*tck" not in deck
    assert f".include {model_bench.ROOT / 'benches' / 'sense_load.inc'}" in deck
    assert "v(xcol.hi_n)" in deck and "v(xcol.lo_n)" in deck
    assert "\n.ic v(q)=0 v(qb)={vdd}\n" in deck
    wrdata = next(index for index, line in enumerate(lines) if line.startswith("wrdata wave.txt"))
    assert lines[wrdata + 1] == "quit"
    assert all(vector in lines[wrdata] for vector in model_bench.WAVE_VECTORS)


def test_column_bench_without_patterns_fails():
    text = model_bench.COLUMN_BENCH.read_text()
    with pytest.raises(BenchError, match="tran"):
        cut(text.replace("{tedge + 60*tck}", "140n"))
    with pytest.raises(BenchError, match="quit"):
        cut(text.replace("\nquit\n", "\n"))
    with pytest.raises(BenchError, match="save"):
        cut(text.replace(".save ", "* .save "))
    with pytest.raises(BenchError, match="xcol q qb"):
        cut(text.replace("xcol q qb", "xcol dq dqb"))
    with pytest.raises(BenchError, match="include"):
        cut(text.replace("benches/sense_load.inc", "benches/no_such_load.inc"))


def test_seeded_deck_order():
    deck = model_bench.seeded_deck("* title\nv1 a 0 1\n.control\nrun\n.endc\n.end\n", "/h.spice", "/c.spice",
                                   "/tmp", 7, "bench")
    lines = deck.split("\n")
    assert lines[:5] == ["* title", ".option seed=7", '.include "/h.spice"', ".param MC_MM_SWITCH=1",
                         '.include "/c.spice"']
    assert ".control\nset num_threads=1" in deck
    with pytest.raises(BenchError, match="control"):
        model_bench.seeded_deck("* title\nv1 a 0 1\n", "/h", "/c", "/tmp", 1, "bench")


def test_bias_ports_by_name():
    netlist = ".subckt bias vcas vdly vdlyp ibias bias_en boost vddp vss\nxm a b c d nfet\n.ends\n"
    assert model_bench.bias_instance(netlist) == "xbias vcas bias_vdly bias_vdlyp ibias vddp low vddp 0 bias"
    with pytest.raises(BenchError, match="ibias"):
        model_bench.bias_instance(".subckt bias vcas vddp vss\n.ends\n")


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

def test_failed_simulation_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: no such vector v(x)'\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    with pytest.raises(BenchError, match="no such vector"):
        model_bench.simulate(tmp_path, "deck", "* deck\n.end\n")
    fake.write_text("#!/bin/sh\necho 'x = 1'\nexit 1\n")
    with pytest.raises(BenchError, match="exit code 1"):
        model_bench.simulate(tmp_path, "deck", "* deck\n.end\n")
    fake.write_text("#!/bin/sh\necho 'x = 1'\n")
    assert "x = 1" in model_bench.simulate(tmp_path, "deck", "* deck\n.end\n")


def test_error_lines():
    text = ("Warning: Multiple 'option seed=val|random' found!\nNote: Starting dynamic gmin stepping\n"
            "meas tran t_sae failed!\nError: measure  wl  :  failed\nTimestep too small\nx = 1\n")
    assert model_bench.spice_errors(text) == ["meas tran t_sae failed!", "Error: measure  wl  :  failed",
                                              "Timestep too small"]


def test_printed_values_and_gaps():
    values = model_bench.printed_values("rbl_held            =  1.794425e+00\nkick_mv = 4.36e+01\n"
                                        "t_sae = failed\nTotal analysis time (seconds) = 4.4\n")
    assert values["rbl_held"] == 1.794425 and values["kick_mv"] == 43.6
    assert "total" not in values
    assert model_bench.need_values(values, ("kick_mv",), "x") == [43.6]
    with pytest.raises(BenchError, match="no wl_sae_ns"):
        model_bench.need_values(values, ("kick_mv", "wl_sae_ns"), "x")
    with pytest.raises(BenchError, match="t_sae"):
        model_bench.need_values(values, ("t_sae",), "x")


def test_tagged_rows_garbled_or_missing():
    text = "cell_sample 0 1e-4 1.8\nnoise\ncell_sample 1 1.1E-04 1.8\n"
    assert model_bench.tagged_rows(text, "cell_sample", 3, 2).shape == (2, 3)
    with pytest.raises(BenchError, match="2 cell_sample lines"):
        model_bench.tagged_rows(text, "cell_sample", 3, 3)
    with pytest.raises(BenchError, match="garbled"):
        model_bench.tagged_rows(text + "cell_sample 2 1.1E-0", "cell_sample", 3)
    with pytest.raises(BenchError, match="garbled"):
        model_bench.tagged_rows(text + "Note: xcell_sample 2 1e-4 1.8", "cell_sample", 3)
    with pytest.raises(BenchError, match="garbled"):
        model_bench.tagged_rows(text + "cell_sample 2 abc 1.8", "cell_sample", 3)
    with pytest.raises(BenchError, match="non-finite"):
        model_bench.tagged_rows(text + "cell_sample 2 nan 1.8", "cell_sample", 3)
    with pytest.raises(BenchError, match="0 cell_sample"):
        model_bench.tagged_rows("", "cell_sample", 3)


# ------------------------------------------------------------------------------
# Column read timing
# ------------------------------------------------------------------------------

def ramp(time, start, stop, low, high):
    return np.interp(time, [start, stop], [low, high])


def read_waves(held_dout=34.0e-9, high_fall=52.9e-9, low_fall=53.0e-9):
    """Held read near 30 ns, discharging read near 50 ns, edges known to the picosecond."""
    ns = 1e-9
    time = np.arange(0, 70 * ns, 5e-12)
    clock = (ramp(time, 30.0 * ns, 30.1 * ns, 0, VDD) - ramp(time, 40.0 * ns, 40.1 * ns, 0, VDD)
             + ramp(time, 50.0 * ns, 50.1 * ns, 0, VDD))
    wordline = ramp(time, 51.2 * ns, 51.4 * ns, 0, VDD)
    sae = (ramp(time, 32.45 * ns, 32.55 * ns, 0, VDD) - ramp(time, 40.0 * ns, 40.1 * ns, 0, VDD)
           + ramp(time, 52.55 * ns, 52.65 * ns, 0, VDD))
    dout = (ramp(time, held_dout - 0.05 * ns, held_dout + 0.05 * ns, 0, VDD)
            - ramp(time, 53.85 * ns, 53.95 * ns, 0, VDD))
    rbl = 1.81 - ramp(time, 51.3 * ns, 52.5 * ns, 0, 1.8)
    refn = np.full_like(time, 1.57)

    def output(fall):
        return VDD - ramp(time, fall - 0.1 * ns, fall + 0.1 * ns, 0, 0.2 * VDD)

    return {"time": time, "clk": clock, "rwl1": wordline, "sae": sae, "dout0": dout, "xcol.rbl": rbl,
            "xcol.refn": refn, "xcol.hi_n": output(high_fall), "xcol.lo_n": output(low_fall)}


def test_read_timing_known_answer():
    read = model_bench.read_timing(read_waves(), VDD)
    assert read["t_wl_rise"] == pytest.approx(0.16e-9, abs=1e-12)
    assert read["t_clk_wl"] == pytest.approx(1.25e-9, abs=1e-12)
    assert read["t_wl_sae"] == pytest.approx(1.30e-9, abs=1e-12)
    assert read["t_sae_dout"] == pytest.approx(1.50e-9, abs=1e-12)
    assert read["t_integration"] == pytest.approx(0.30e-9, abs=1e-12)
    assert read["vddp"] == pytest.approx(1.81) and read["refn"] == pytest.approx(1.57)


def test_read_timing_takes_slower_output_and_faster_amplifier_side():
    read = model_bench.read_timing(read_waves(held_dout=33.6e-9), VDD)
    assert read["t_sae_dout"] == pytest.approx(1.30e-9, abs=1e-12)
    read = model_bench.read_timing(read_waves(high_fall=53.1e-9, low_fall=52.8e-9), VDD)
    assert read["t_integration"] == pytest.approx(0.20e-9, abs=1e-12)


def test_read_timing_missing_edge_or_vector_fails():
    waves = read_waves()
    waves["rwl1"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError, match="wordline"):
        model_bench.read_timing(waves, VDD)
    waves = read_waves()
    del waves["xcol.refn"]
    with pytest.raises(BenchError, match="xcol.refn"):
        model_bench.read_timing(waves, VDD)
    waves = read_waves()
    waves["dout0"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError, match="DOUT"):
        model_bench.read_timing(waves, VDD)


# ------------------------------------------------------------------------------
# Cell currents
# ------------------------------------------------------------------------------

def cell_rows(top=1.8, points=5, leak_one=2e-12, leak_zero=1e-12, selected=1.8, idle=1.8):
    level = np.linspace(0, top, points)
    fall = 60e-6 * level / top
    fall[0] = -5e-54
    return np.column_stack([level, fall, 4e-12 * level, leak_one * level / top, leak_zero * level / top,
                            np.full(points, selected), np.full(points, idle)])


def test_cell_currents_sign_and_floor():
    fall, held, leak = model_bench.cell_currents(cell_rows(), 1.8, VDDA, points=5)
    assert fall[0] == 0.0 and fall[-1] == pytest.approx(60e-6)
    assert held[-1] == pytest.approx(7.2e-12)
    rows = cell_rows()
    rows[:, 1] *= -1
    with pytest.raises(BenchError, match="into RBL"):
        model_bench.cell_currents(rows, 1.8, VDDA, points=5)


@pytest.mark.parametrize("one, zero", [(2e-12, 1e-12), (1e-12, 2e-12)])
def test_cell_currents_take_worse_idle_state(one, zero):
    _, _, leak = model_bench.cell_currents(cell_rows(leak_one=one, leak_zero=zero), 1.8, VDDA, points=5)
    assert leak[-1] == pytest.approx(2e-12)


def test_cell_currents_lost_state_or_grid_fails():
    with pytest.raises(BenchError, match="stored value"):
        model_bench.cell_currents(cell_rows(selected=0.1), 1.8, VDDA, points=5)
    with pytest.raises(BenchError, match="stored value"):
        model_bench.cell_currents(cell_rows(idle=-1.8), 1.8, VDDA, points=5)
    with pytest.raises(BenchError, match="grid"):
        model_bench.cell_currents(cell_rows(top=1.7), 1.8, VDDA, points=5)
    with pytest.raises(BenchError, match="points"):
        model_bench.cell_currents(cell_rows()[:4], 1.8, VDDA, points=5)


def drive_rows(top=1.8, points=5, floor=-2e-12, stored=1.8):
    level = np.linspace(0, top, points)
    current = 60e-6 * np.clip(level - 0.6, 0, None) ** 2 / (top - 0.6) ** 2
    current[0] = floor
    return np.column_stack([level, current, np.full(points, stored)])


def test_wordline_drive_known_answer():
    drive = model_bench.wordline_drive(drive_rows(), 1.8, VDDA, points=5)
    assert drive == pytest.approx([0.0, 0.0, 0.0625, 0.390625, 1.0], abs=1e-12)
    assert drive[0] == 0.0


def test_wordline_drive_bad_rows_fail():
    with pytest.raises(BenchError, match="into RBL"):
        model_bench.wordline_drive(drive_rows(floor=-1e-6), 1.8, VDDA, points=5)
    rows = drive_rows()
    rows[:, 1] *= -1
    with pytest.raises(BenchError, match="no read current"):
        model_bench.wordline_drive(rows, 1.8, VDDA, points=5)
    with pytest.raises(BenchError, match="stored value"):
        model_bench.wordline_drive(drive_rows(stored=-1.8), 1.8, VDDA, points=5)
    with pytest.raises(BenchError, match="grid"):
        model_bench.wordline_drive(drive_rows(top=1.7), 1.8, VDDA, points=5)
    with pytest.raises(BenchError, match="points"):
        model_bench.wordline_drive(drive_rows()[:4], 1.8, VDDA, points=5)


def curve_log(drive_count=model_bench.WL_POINTS):
    lines = [f"cell_point {' '.join(f'{value:.6E}' for value in row)}"
             for row in cell_rows(points=model_bench.GRID_POINTS)]
    lines += [f"drive_point {' '.join(f'{value:.6E}' for value in row)}"
              for row in drive_rows(points=drive_count)]
    return "\n".join(lines) + "\n"


def test_cell_curves_read_both_sweeps(tmp_path, monkeypatch):
    decks = {}

    def simulate(folder, name, deck):
        decks[name] = deck
        return curve_log()

    monkeypatch.setattr(model_bench, "simulate", simulate)
    settings = model_bench.settings_from(environment(tmp_path)) | {"vdda": VDDA}
    fall, held, leak, drive = model_bench.cell_curves(settings, 1.8, 1.55)
    assert len(fall) == model_bench.GRID_POINTS and fall[-1] == pytest.approx(60e-6, rel=1e-5)
    assert len(drive) == model_bench.WL_POINTS and drive[-1] == 1.0 and drive[0] == 0.0
    assert drive[15] == pytest.approx(0.390625, rel=1e-5)
    assert "vrefn  blr  0 1.550000" in decks["cell_curves"]

    monkeypatch.setattr(model_bench, "simulate", lambda *_: curve_log(model_bench.WL_POINTS - 1))
    with pytest.raises(BenchError, match="drive_point"):
        model_bench.cell_curves(settings, 1.8, 1.55)


def test_relative_sigma_known_answer():
    current = np.array([90e-6, 110e-6] * 16)
    rows = np.column_stack([np.arange(32), current, np.full(32, 1.8)])
    assert model_bench.relative_sigma(rows, VDDA) == pytest.approx(0.1 * math.sqrt(32 / 31))
    rows[:, 1] = 100e-6
    with pytest.raises(BenchError, match="mismatch is off"):
        model_bench.relative_sigma(rows, VDDA)
    rows[0, 1] = -100e-6
    with pytest.raises(BenchError, match="into RBL"):
        model_bench.relative_sigma(rows, VDDA)


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

def test_capacitance_from_ac_current():
    # a 30 fF load draws -j 2 pi f C through the probe source's branch
    current = -2 * math.pi * 1e6 * 30e-15
    assert model_bench.capacitance([current], 1e6)[0] == pytest.approx(30e-15, rel=1e-9)


def capacitance_log(rbl_ff=(37.0, 44.0, 50.0), refn_ff=(36.0, 43.0, 49.0), state=1.8):
    top = 1.8
    lines = [f"column_state {state}"]
    for tag, values in (("rbl_point", rbl_ff), ("refn_point", refn_ff)):
        for level, value in zip(np.linspace(0, top, len(values)), values):
            lines.append(f"{tag} {level:.6g} {-2 * math.pi * 1e6 * value * 1e-15:.6E}")
    return "\n".join(lines) + "\n"


def test_capacitance_curves_known_answer():
    c_rbl, c_refn = model_bench.capacitance_curves(capacitance_log(), 1.8, VDDA, points=3)
    assert c_rbl == pytest.approx([37e-15, 44e-15, 50e-15], rel=1e-5)
    assert c_refn == pytest.approx([36e-15, 43e-15, 49e-15], rel=1e-5)


def test_capacitance_missed_probe_or_missing_rows_fail():
    with pytest.raises(BenchError, match="missed"):
        model_bench.capacitance_curves(capacitance_log(rbl_ff=(0.0, 0.0, 0.0)), 1.8, VDDA, points=3)
    with pytest.raises(BenchError, match="refn_point"):
        model_bench.capacitance_curves(capacitance_log(refn_ff=(36.0, 43.0)), 1.8, VDDA, points=3)
    with pytest.raises(BenchError, match="pattern"):
        model_bench.capacitance_curves(capacitance_log(state=0.0), 1.8, VDDA, points=3)
    text = capacitance_log().replace("rbl_point 0.9", "_point 0.9")
    with pytest.raises(BenchError):
        model_bench.capacitance_curves(text, 1.8, VDDA, points=3)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_white_noise_through_window():
    # a boxcar of length T passes a white density S over 1 / 2T
    frequency = np.logspace(3, 13, 101)
    density = np.full_like(frequency, 10e-9)
    rms = model_bench.window_noise(frequency, density, 0.5e-9)
    assert rms == pytest.approx(math.sqrt(1e-16 / 1e-9), rel=0.01)


def test_noise_sweep_too_short_or_bad_fails():
    frequency = np.logspace(3, 10, 71)
    density = np.full_like(frequency, 10e-9)
    with pytest.raises(BenchError, match="cover"):
        model_bench.window_noise(frequency, density, 0.5e-9)
    frequency = np.logspace(3, 13, 101)
    with pytest.raises(BenchError, match="positive"):
        model_bench.window_noise(frequency, np.zeros_like(frequency), 0.5e-9)
    with pytest.raises(BenchError, match="rising"):
        model_bench.window_noise(frequency[::-1], np.full_like(frequency, 1e-8), 0.5e-9)


# ------------------------------------------------------------------------------
# Offset
# ------------------------------------------------------------------------------

def kit():
    models = (FIXTURES / "models_fet.spice").read_text()
    header = f".include {FIXTURES / 'models_global.spice'}\n.include {FIXTURES / 'models_fet.spice'}\n"
    return model_bench.kit_mismatch(header)[1], models


def test_kit_threshold_sigma_known_answer():
    coefficients, models = kit()
    nfet = model_bench.threshold_sigma(models, coefficients, "sky130_fd_pr__nfet_01v8", 4.0, 0.5)
    pfet = model_bench.threshold_sigma(models, coefficients, "sky130_fd_pr__pfet_01v8", 2.0, 0.5)
    factor = (0.008 * 8 / 0.5 + 0.992) * (0.035 * 7 / 4 + 0.965) * (0.001 * 56 / 2 + 0.999)
    assert nfet == pytest.approx(3.356e-3 * factor / math.sqrt(2.0), rel=1e-9)
    assert pfet == pytest.approx(5.856e-3, rel=1e-9)


def test_offset_sigma_of_the_amplifier():
    coefficients, models = kit()
    netlist = (CASES / "sense_amp.spice").read_text()
    assert model_bench.offset_sigma(netlist, models, coefficients) == pytest.approx(4.995e-3, abs=0.01e-3)


def test_offset_without_kit_or_device_fails():
    coefficients, models = kit()
    with pytest.raises(BenchError, match="models_fet"):
        model_bench.kit_mismatch(f".include {FIXTURES / 'models_global.spice'}\n")
    netlist = (CASES / "sense_amp.spice").read_text().replace("xmn_lo", "xmn_lx")
    with pytest.raises(BenchError, match="xmn_lo"):
        model_bench.offset_sigma(netlist, models, coefficients)
    with pytest.raises(BenchError, match="no subcircuit"):
        model_bench.threshold_sigma(models, coefficients, "sky130_fd_pr__nfet_01v8_lvt", 1, 1)


# ------------------------------------------------------------------------------
# Spread and figures
# ------------------------------------------------------------------------------

def test_spread_known_answer_and_flat_samples():
    assert model_bench.spread([1.0e-9, 1.2e-9, 1.4e-9], "x") == pytest.approx(0.2e-9)
    with pytest.raises(BenchError, match="mismatch is off"):
        model_bench.spread([1e-9, 1e-9], "x")
    with pytest.raises(BenchError, match="two"):
        model_bench.spread([1e-9], "x")


def test_figure_lines():
    lines = model_bench.figure_lines([{"kick_mv": 40.4567}, {"read_error_rate": 1.5e-136}])
    assert lines == ["kick_mv = 40.4567", "read_error_rate = 1.5e-136"]
    with pytest.raises(BenchError, match="twice"):
        model_bench.figure_lines([{"a": 1.0}, {"a": 2.0}])
    with pytest.raises(BenchError, match="finite"):
        model_bench.figure_lines([{"window_sigma": math.inf}])
    with pytest.raises(BenchError, match="finite"):
        model_bench.figure_lines([{"a": "12"}])


# ------------------------------------------------------------------------------
# REFN against the falling bitline
# ------------------------------------------------------------------------------

def test_droop_curve_known_answer():
    rbl = np.concatenate(([1.60, 1.61], np.linspace(1.60, 0.40, 50)))
    droop = 0.03 * (1.6 - rbl)
    levels = np.array([0.0, 0.5, 1.0, 1.5, 1.7])
    curve = model_bench.droop_curve(levels, rbl, droop)
    assert curve[1:4] == pytest.approx(0.03 * (1.6 - levels[1:4]), abs=1e-9)
    # held at the lowest point below it, and at the start level above it
    assert curve[0] == pytest.approx(0.03 * 1.2)
    assert curve[4] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("rbl, droop", [
    ([1.6, 1.0], [0.0, 0.01]),
    ([1.6, 1.2, 0.8], [0.0, 0.01]),
    ([1.6, 1.2, math.nan, 0.8], [0.0, 0.01, 0.02, 0.03]),
    ([1.6, 1.6, 1.6, 1.6], [0.0, 0.0, 0.0, 0.0]),
])
def test_droop_curve_bad_points_fail(rbl, droop):
    with pytest.raises(BenchError):
        model_bench.droop_curve(np.linspace(0, 1.6, 5), rbl, droop)
