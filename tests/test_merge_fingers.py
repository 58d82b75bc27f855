# ==============================================================================
# test_merge_fingers.py    Known answers for the finger merge
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "merge", "cells.spice")


def kit_text():
    with open(CASES) as handle:
        return handle.read()


def test_parallel_fingers_become_one_device_of_their_total_width():
    ports, devices = merge_fingers.read_cell(kit_text(), "nokit__inv_2")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    merged = merge_fingers.merge(devices)
    # drain and source swapped between fingers still counts as parallel
    assert len(merged) == 2
    nmos = [group for group in merged if group[4] == "sky130_fd_pr__nfet_01v8"][0]
    assert nmos[5] == pytest.approx(0.65) and nmos[7] == 2
    text = merge_fingers.write_cell("inv_2", ports, devices)
    assert "w=0.65 l=0.15 ad=0 as=0 pd=0 ps=0 mult=2 m=2" in text
    assert "w=1 l=0.15 ad=0 as=0 pd=0 ps=0 mult=2 m=2" in text


def test_series_devices_and_other_widths_stay_apart():
    ports, devices = merge_fingers.read_cell(kit_text(), "nokit__nand2_1")
    merged = merge_fingers.merge(devices)
    # the two pull-ups have different gates, and the 0.42 um finger differs in width
    assert len(merged) == 5
    assert all(group[7] == 1 for group in merged)
    assert " m=" not in merge_fingers.write_cell("nand2_1", ports, devices)


def test_missing_cell_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.read_cell(kit_text(), "nokit__nor9_1")


def test_device_with_unexpected_parameters_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.read_cell(kit_text(), "nokit__bad_1")


def test_unreadable_size_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.micrometres("0.65um")
    assert merge_fingers.micrometres("650000u") == pytest.approx(0.65)
    assert merge_fingers.micrometres("0.65") == pytest.approx(0.65)


def test_missing_kit_netlist_fails(tmp_path):
    assert merge_fingers.main(["--kit", str(tmp_path / "absent.spice"), "--root", str(tmp_path)]) == 1
