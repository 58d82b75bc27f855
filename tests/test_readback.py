# ==============================================================================
# test_readback.py    Known answers for the read-back figures
# ==============================================================================

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import readback  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "readback")
VDD = 1.8
PERIOD = 20e-9
FIRST_EDGE = 10e-9
STEP = 10e-12
EDGE = 0.1e-9


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def ramp_wave(time, events, start=0.0):
    """Piecewise-linear logic wave from (time, level) events with 0.1 ns edges."""
    points_t = [0.0]
    points_v = [start * VDD]
    level = start
    for at, value in sorted(events):
        if value == level:
            continue
        points_t += [at, at + EDGE]
        points_v += [level * VDD, value * VDD]
        level = value
    points_t.append(time[-1] + 1.0)
    points_v.append(level * VDD)
    return np.interp(time, points_t, points_v)


def edge_time(cycle):
    return FIRST_EDGE + cycle * PERIOD


def build(cycles, width=2, delays=None, sleep_events=(), ready_events=((0.0, 1),), preload=None):
    """cycles: list of ("write", address, bits), ("read", address) or ("idle",).

    Inputs for cycle k change 5 ns after edge k - 1. Read data moves to the
    stored value after delays[k][bit] (default 4 ns)."""
    count = len(cycles) + 1
    time = np.arange(0.0, edge_time(count) + 5e-9, STEP)
    clock_events = []
    for cycle in range(count + 1):
        clock_events += [(edge_time(cycle), 1), (edge_time(cycle) + PERIOD / 2, 0)]
    signals = {"time": time, "clk": ramp_wave(time, clock_events), "reset_n": np.full_like(time, VDD)}
    signals["sleep"] = ramp_wave(time, list(sleep_events))
    signals["ready"] = ramp_wave(time, list(ready_events))

    enable, write, address_bits, data_bits = [], [], [[] for _ in range(4)], [[] for _ in range(width)]
    memory = dict(preload or {})
    dout_events = [[] for _ in range(width)]
    for cycle, access in enumerate(cycles):
        change = edge_time(cycle - 1) + 5e-9 if cycle else 0.0
        kind = access[0]
        enable.append((change, int(kind != "idle")))
        write.append((change, int(kind == "write")))
        address = access[1] if kind != "idle" else 0
        for index in range(4):
            address_bits[index].append((change, (address >> index) & 1))
        bits = access[2] if kind == "write" else [0] * width
        for index in range(width):
            data_bits[index].append((change, int(bits[index])))
        if kind == "write":
            memory[address] = list(bits)
        elif kind == "read":
            stored = memory.get(address, [0] * width)
            for index in range(width):
                delay = (delays or {}).get(cycle, {}).get(index, 4e-9)
                dout_events[index].append((edge_time(cycle) + delay, int(stored[index])))
    enable.append((edge_time(len(cycles) - 1) + 5e-9, 0))
    signals["en"] = ramp_wave(time, enable)
    signals["we"] = ramp_wave(time, write)
    for index in range(4):
        signals[f"a{index}"] = ramp_wave(time, address_bits[index])
    for index in range(width):
        signals[f"d{index}"] = ramp_wave(time, data_bits[index])
        signals[f"dout{index}"] = ramp_wave(time, dout_events[index])
    return signals


WRITE_READ = [("write", 1, [1, 0]), ("write", 2, [0, 1]), ("read", 1), ("read", 2), ("read", 1)]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossing_is_interpolated_and_directed():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    assert readback.crossings(time, value, 0.25, +1) == pytest.approx([0.25e-9])
    assert readback.crossings(time, value, 0.25, -1) == pytest.approx([2.75e-9])
    assert len(readback.crossings(time, value, 0.25)) == 2


# ------------------------------------------------------------------------------
# Scoreboard
# ------------------------------------------------------------------------------

def test_clean_run_has_no_errors():
    reads = readback.scoreboard(build(WRITE_READ), VDD)
    assert [read[1] for read in reads] == [1, 2, 1]
    assert readback.count_errors(reads) == 0


def test_one_wrong_bit_is_one_error():
    signals = build(WRITE_READ)
    time = signals["time"]
    late = time > edge_time(3) + 6e-9
    signals["dout1"] = np.where(late & (time < edge_time(4)), VDD - signals["dout1"], signals["dout1"])
    assert readback.count_errors(readback.scoreboard(signals, VDD)) == 1


def test_write_at_sleep_edge_is_not_performed():
    cycles = [("write", 3, [1, 1]), ("write", 3, [0, 0]), ("read", 3)]
    # SLEEP high at edge 1 blocks the second write, so word 3 must still read 11
    sleep = [(edge_time(0) + 5e-9, 1), (edge_time(1) + 5e-9, 0)]
    _, performed = readback.accesses(build(cycles, sleep_events=sleep), VDD)
    assert [(access[1], access[2]) for access in performed] == [(True, 3), (False, 3)]


def test_write_while_not_ready_is_not_performed():
    cycles = [("write", 3, [1, 1]), ("read", 3)]
    ready = [(0.0, 0), (edge_time(0) + 2e-9, 1)]
    _, performed = readback.accesses(build(cycles, ready_events=ready), VDD)
    assert [access[1] for access in performed] == [False]


def test_read_of_unwritten_word_counts_every_bit():
    reads = readback.scoreboard(build([("read", 7)]), VDD)
    assert readback.count_errors(reads) == 2


def test_preloaded_checkerboard():
    board = readback.preload_pattern("checkerboard", 2)
    cycles = [("read", 0), ("read", 1)]
    reads = readback.scoreboard(build(cycles, preload=board), VDD, preload="checkerboard")
    assert readback.count_errors(reads) == 0
    assert board[1] == [True, False]


def test_lone_preload_and_unknown_preload():
    assert readback.preload_pattern("lone:5", 1)[5] == [True]
    assert readback.preload_pattern("lone:5", 1)[4] == [False]
    with pytest.raises(readback.ReadbackError):
        readback.preload_pattern("stripes", 1)


def test_no_read_fails():
    with pytest.raises(readback.ReadbackError):
        readback.count_errors(readback.scoreboard(build([("write", 1, [1, 1])]), VDD))


# ------------------------------------------------------------------------------
# Access time
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("slow_cycle", [2, 4])
def test_access_time_is_worst_read(slow_cycle):
    # bit 0 of one read is late; the answer is the same whichever read is slow
    delays = {slow_cycle: {0: 5.5e-9}}
    signals = build(WRITE_READ, delays=delays)
    reads = readback.scoreboard(signals, VDD)
    assert readback.access_ns(signals, VDD, reads) == pytest.approx(5.5, abs=0.02)


def test_access_time_measures_from_rising_edge():
    signals = build(WRITE_READ)
    reads = readback.scoreboard(signals, VDD)
    assert readback.access_ns(signals, VDD, reads) == pytest.approx(4.0, abs=0.02)


# ------------------------------------------------------------------------------
# Energy and sleep current
# ------------------------------------------------------------------------------

def supplies(signals, vdd_ua, vdda_ua, ibias_ua=0.0, vref_ua=0.0):
    """Currents into the macro. The supply sources read them negative, and
    the IBIAS ammeter, in series from the mirror to the pin, positive."""
    ones = np.ones_like(signals["time"])
    signals.update({"vdd": VDD * ones, "vdda": VDD * ones, "ibias": 0.5 * ones, "vref": (VDD - 0.08) * ones,
                    "i_vvdd": -vdd_ua * 1e-6 * ones, "i_vvdda": -vdda_ua * 1e-6 * ones,
                    "i_vibias": ibias_ua * 1e-6 * ones, "i_vvref": -vref_ua * 1e-6 * ones})
    return signals


def test_read_energy_of_constant_current():
    # 1 mA from 1.8 V over a 20 ns cycle is 36 pJ, plus 10 uA into 0.5 V and
    # 50 uA from VREF at 1.72 V
    signals = supplies(build(WRITE_READ), 1000.0, 0.0, ibias_ua=10.0, vref_ua=50.0)
    reads = readback.scoreboard(signals, VDD)
    assert readback.read_energy_pj(signals, reads) == pytest.approx(36.0 + 0.1 + 1.72, rel=1e-3)


@pytest.mark.parametrize("vdd_ua, ibias_ua, expected_pj", [
    (1000.0, 10.0, 36.0 + 0.1),
    (1000.0, -10.0, 36.0 - 0.1),
    (-1000.0, 10.0, -36.0 + 0.1),
])
def test_read_energy_sign_of_supply_and_ammeter(vdd_ua, ibias_ua, expected_pj):
    # VDD's source reads the current that it delivers as negative, and the
    # IBIAS ammeter reads the current into the pin as positive
    signals = supplies(build(WRITE_READ), vdd_ua, 0.0, ibias_ua=ibias_ua)
    reads = readback.scoreboard(signals, VDD)
    assert readback.read_energy_pj(signals, reads) == pytest.approx(expected_pj, rel=1e-3)


def test_sleep_current_sums_every_supply():
    signals = supplies(build(WRITE_READ), 1.0, 2.0, ibias_ua=0.25, vref_ua=0.5)
    assert readback.supply_current(signals, 20e-9, 60e-9) * 1e6 == pytest.approx(3.75)


def test_sleep_window_outside_run_fails():
    signals = supplies(build(WRITE_READ), 1.0, 2.0)
    with pytest.raises(readback.ReadbackError):
        readback.supply_current(signals, -1e-6, 10e-9)


# ------------------------------------------------------------------------------
# Wake-up
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [(6e-9, 3e-9), (3e-9, 6e-9)])
def test_wake_is_worst_release(order):
    # releases 5 ns after edges 0 and 3; first reads at edges 2 and 5
    cycles = [("idle",), ("idle",), ("read", 1), ("idle",), ("idle",), ("read", 2)]
    sleep = [(0.0, 1), (edge_time(0) + 5e-9, 0), (edge_time(2) + 8e-9, 1), (edge_time(3) + 5e-9, 0)]
    delays = {2: {0: order[0], 1: order[0]}, 5: {0: order[1], 1: order[1]}}
    signals = build(cycles, delays=delays, sleep_events=sleep, preload={1: [1, 0], 2: [0, 1]})
    reads = readback.scoreboard(signals, VDD)
    expected = 2 * PERIOD - 5e-9 + max(order)
    assert readback.wake_ns(signals, VDD, reads) == pytest.approx(expected * 1e9, abs=0.02)


def test_vcas_settle_of_known_exponential():
    time = np.arange(0, 200e-9, 10e-12)
    start = 20e-9
    tau = 5e-9
    vcas = np.where(time > start, 0.6 * (1 - np.exp(-(time - start) / tau)), 0.0)
    signals = {"time": time, "xdut.vcas": vcas,
               "xdut.bias_en": np.where(time > start, VDD, 0.0),
               "xdut.sae": np.where(time > 150e-9, VDD, 0.0)}
    expected = tau * np.log(0.6 / 0.010) * 1e9
    assert readback.vcas_settle_ns(signals, VDD) == pytest.approx(expected, rel=0.01)


def test_vcas_settle_ignores_kick_inside_a_long_step():
    # settled well before SAE, then kicked by 30 mV inside one coarse step
    start = 20e-9
    tau = 5e-9
    time = np.concatenate([np.arange(0, 149.8e-9, 10e-12), [149.8e-9, 150.2e-9, 150.6e-9, 151e-9]])
    vcas = np.where(time > start, 0.6 * (1 - np.exp(-(time - start) / tau)), 0.0)
    vcas[time > 150e-9] -= 0.030
    sae = np.where(time > 150e-9, VDD, 0.0)
    signals = {"time": time, "xdut.vcas": vcas,
               "xdut.bias_en": np.where(time > start, VDD, 0.0), "xdut.sae": sae}
    expected = tau * np.log(0.6 / 0.010) * 1e9
    assert readback.vcas_settle_ns(signals, VDD) == pytest.approx(expected, rel=0.01)


def test_vcas_settle_without_sense_enable_fails():
    time = np.arange(0, 100e-9, 10e-12)
    signals = {"time": time, "xdut.vcas": np.full_like(time, 0.6),
               "xdut.bias_en": np.where(time > 20e-9, VDD, 0.0), "xdut.sae": np.zeros_like(time)}
    with pytest.raises(readback.ReadbackError):
        readback.vcas_settle_ns(signals, VDD)


@pytest.mark.parametrize("order", [(1.0e-9, 1.3e-9), (1.3e-9, 1.0e-9)])
def test_wlen_margin_is_least(order):
    time = np.arange(0, 80e-9, 10e-12)
    edges = [10e-9, 30e-9]
    zero = np.zeros_like(time)
    signals = {"time": time, "xdut.wwlen": zero}
    moves = [(edges[0] + order[0], 1), (edges[1] + order[1], 0)]
    signals["xdut.xrow.pl0"] = ramp_wave(time, moves)
    for name in ["pl1", "pl2", "pl3", "ph0", "ph1", "ph2", "ph3"]:
        signals[f"xdut.xrow.{name}"] = zero
    signals["xdut.rwlen"] = ramp_wave(time, [(edges[0] + 1.5e-9, 1), (edges[0] + 10e-9, 0),
                                             (edges[1] + 1.5e-9, 1), (edges[1] + 10e-9, 0)])
    performed = [(edge, False, 0, []) for edge in edges]
    assert readback.wlen_margin_ns(signals, VDD, performed, PERIOD) == pytest.approx(0.2, abs=0.01)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["garbled.txt", "short_row.txt", "no_header.txt", "empty.txt"])
def test_bad_table_fails(name):
    with pytest.raises(readback.ReadbackError):
        readback.load(os.path.join(CASES, name))


def test_missing_table_fails():
    with pytest.raises(readback.ReadbackError):
        readback.load(os.path.join(CASES, "absent.txt"))


def test_good_table_names_vectors():
    signals = readback.load(os.path.join(CASES, "good.txt"))
    assert set(signals) == {"time", "clk", "xdut.sae", "i_vvdd"}
    assert signals["i_vvdd"][1] == pytest.approx(-2e-3)


def test_missing_vector_fails():
    signals = build(WRITE_READ)
    del signals["we"]
    with pytest.raises(readback.ReadbackError):
        readback.scoreboard(signals, VDD)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_table(path, signals):
    names = list(signals)
    labels = ["time"] + [f"i({name[2:]})" if name.startswith("i_") else f"v({name})" for name in names[1:]]
    table = np.column_stack([signals[name] for name in names])
    np.savetxt(path, table, header=" ".join(labels), comments="")


def stored_nodes(signals, memory, width=2, words=16):
    """Cell nodes that hold memory, with q at the supply for a 1."""
    time = signals["time"]
    for word in range(words):
        for bit in range(width):
            value = memory.get(word, [0] * width)[bit]
            cell = f"xdut.xcol{bit}.xcell{word}"
            signals[cell + "_q"] = np.full_like(time, VDD * value)
            signals[cell + "_qb"] = np.full_like(time, VDD * (1 - value))
    return signals


def test_lost_cells_counts_flipped_and_undecided_cells():
    signals = stored_nodes(build([("idle",), ("read", 0)]), {3: [1, 0]})
    memory = {word: [word == 3, False] for word in range(16)}
    assert readback.lost_cells(signals, VDD, memory) == 0

    signals["xdut.xcol0.xcell3_q"] = np.full_like(signals["time"], 0.0)
    signals["xdut.xcol0.xcell3_qb"] = np.full_like(signals["time"], VDD)
    assert readback.lost_cells(signals, VDD, memory) == 1

    # a cell only 0.3 VDD apart at the end is neither value
    signals["xdut.xcol1.xcell7_q"] = np.full_like(signals["time"], 0.3 * VDD)
    signals["xdut.xcol1.xcell7_qb"] = np.full_like(signals["time"], 0.0)
    assert readback.lost_cells(signals, VDD, memory) == 2

    # only the last point counts
    signals["xdut.xcol0.xcell3_q"][:-1] = VDD
    assert readback.lost_cells(signals, VDD, memory) == 2


def test_lost_cells_fails_without_a_stored_node():
    signals = stored_nodes(build([("idle",), ("read", 0)]), {})
    del signals["xdut.xcol1.xcell15_qb"]
    with pytest.raises(readback.ReadbackError):
        readback.lost_cells(signals, VDD, {word: [False, False] for word in range(16)})


def test_branch_current_names_match_the_listed_form():
    assert readback.vector_name("vvdd#branch") == readback.vector_name("i(vvdd)") == "i_vvdd"
    assert readback.vector_name("xdut.sae") == readback.vector_name("v(xdut.sae)") == "xdut.sae"


def test_retention_gives_no_sleep_or_wake_figure_after_an_error(tmp_path, capsys, monkeypatch):
    cycles = [("write", 1, [1, 1]), ("idle",), ("read", 1)]
    sleep = [(0.0, 1), (edge_time(0) + 5e-9, 0)]
    signals = supplies(build(cycles, sleep_events=sleep), 1.0, 1.0)
    time = signals["time"]
    signals.update({"xdut.sae": ramp_wave(time, [(edge_time(2) + 3e-9, 1), (edge_time(2) + 10e-9, 0)]),
                    "xdut.vcas": np.full_like(time, 0.6), "xdut.vddp": np.full_like(time, 0.2),
                    "xdut.bias_en": ramp_wave(time, [(edge_time(0) + 1e-9, 1)])})
    stored_nodes(signals, {1: [1, 1]})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_table(tmp_path / "readback.txt", signals)
    # the write at edge 0 is blocked by SLEEP, so word 1 was never written
    assert readback.main(["retention", "--vdd", "1.8", "--window", "10e-9"]) == 0
    printed = capsys.readouterr().out
    assert "errors = 2" in printed
    assert "sleep_ua" not in printed and "wake_ns" not in printed

    assert readback.main(["retention", "--vdd", "1.8", "--window", "10e-9", "--preload", "lone:1"]) == 0
    printed = capsys.readouterr().out
    assert "errors = 0" in printed and "lost_cells = 0" in printed
    assert "sleep_ua = 2" in printed
    assert "vddp_release_v = 0.2" in printed

    # every read right, but a cell that was not read lost its value
    signals["xdut.xcol0.xcell9_q"] = np.full_like(time, VDD)
    signals["xdut.xcol0.xcell9_qb"] = np.full_like(time, 0.0)
    write_table(tmp_path / "readback.txt", signals)
    assert readback.main(["retention", "--vdd", "1.8", "--window", "10e-9", "--preload", "lone:1"]) == 0
    printed = capsys.readouterr().out
    assert "errors = 0" in printed and "lost_cells = 1" in printed
    assert "sleep_ua" not in printed and "wake_ns" not in printed


def test_command_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert readback.main(["macro", "--vdd", "1.8"]) == 1


def test_command_fails_without_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    write_table(tmp_path / "readback.txt", build(WRITE_READ))
    assert readback.main(["column"]) == 1
