# ==============================================================================
# test_merge_fingers.py    Known answers for the finger merge
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "merge", "cells.spice")


def cell_text():
    with open(CASES) as handle:
        return handle.read()


def device_line(text, model):
    return [line for line in text.splitlines() if model + " " in line][0]


def test_parallel_fingers_become_one_device_of_their_own_width():
    ports, devices, capacitors = merge_fingers.read_cell(cell_text(), "nokit__inv_2")
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    merged = merge_fingers.merge(devices)
    # drain and source swapped between fingers still counts as parallel
    assert len(merged) == 2
    nmos = [group for group in merged if group[4] == "sky130_fd_pr__nfet_01v8"][0]
    assert nmos[5]["w"] == pytest.approx(0.65) and nmos[6] == 2
    text = merge_fingers.write_cell("merged_inv_2", ports, devices, capacitors)
    assert "w=0.65 l=0.15" in text and "mult=2 m=2" in text


def test_junctions_of_a_group_add_up_on_their_own_side():
    ports, devices, capacitors = merge_fingers.read_cell(cell_text(), "nokit__inv_2")
    text = merge_fingers.write_cell("merged_inv_2", ports, devices, capacitors)
    # first finger's drain is Y: 0.1 from X0 and 0.3 from X1's source, so
    # 0.2 um2 a finger on Y and 0.3 um2 on VGND
    nmos = device_line(text, "sky130_fd_pr__nfet_01v8")
    assert nmos.startswith("x0 Y A VGND VNB")
    assert "ad=0.2 as=0.3 pd=2 ps=3" in nmos
    pmos = device_line(text, "sky130_fd_pr__pfet_01v8_hvt")
    assert pmos.startswith("x1 VPWR A Y VPB")
    assert "ad=0.26 as=0.135 pd=2.52 ps=1.27" in pmos


def test_wiring_capacitors_are_kept_and_scaled_with_copies():
    ports, devices, capacitors = merge_fingers.read_cell(cell_text(), "nokit__inv_2")
    assert capacitors == [("A", "Y", pytest.approx(3e-16)), ("VPWR", "Y", pytest.approx(1.5e-16))]
    single = merge_fingers.write_cell("merged_inv_2", ports, devices, capacitors)
    assert "cw0 A Y 3e-16" in single
    eight = merge_fingers.write_cell("merged_inv_2_x8", ports, devices, capacitors, copies=8)
    assert "cw0 A Y 2.4e-15" in eight and "cw1 VPWR Y 1.2e-15" in eight
    assert "mult=16 m=16" in eight and "* 32 kit devices as 2" in eight


def test_series_devices_and_other_widths_stay_apart():
    ports, devices, capacitors = merge_fingers.read_cell(cell_text(), "nokit__nand2_1")
    merged = merge_fingers.merge(devices)
    # the two pull-ups have different gates, and the 0.42 um finger differs in width
    assert len(merged) == 5
    assert all(group[6] == 1 for group in merged)
    assert " m=" not in merge_fingers.write_cell("merged_nand2_1", ports, devices, capacitors)


def test_missing_cell_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.read_cell(cell_text(), "nokit__nor9_1")


def test_device_with_missing_sizes_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.read_cell(cell_text(), "nokit__bad_1")


def test_garbled_size_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.read_cell(cell_text(), "nokit__garbled_1")


def test_missing_extraction_fails(tmp_path):
    assert merge_fingers.main(["--extracted", str(tmp_path), "--root", str(tmp_path)]) == 1
