# ==============================================================================
# test_wake_seq_rtl.py    Icarus runs of the wake sequencer testbench
# ==============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"


def test_tools_are_present():
    # a missing simulator or kit must fail the suite, never skip it
    assert shutil.which("iverilog") and shutil.which("vvp") and shutil.which("yosys")
    assert KIT_VERILOG.is_dir()


def run_bench(design, tag, tmp_path, expect_pass=True, mapped=False):
    program = tmp_path / f"wake_seq_{tag}.vvp"
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", design,
               ROOT / "tests" / "rtl" / "wake_seq_tb.sv"]
    # the mapped netlist's state nets are driven by kit flops, so the bench
    # forces them in another way
    defines = ["-DMAPPED"] if mapped else []
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(program)] + defines
                   + [str(source) for source in sources], check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert result.returncode == 0, result.stderr

    lines = [line for line in result.stdout.splitlines() if not line.startswith(("VCD", "$finish"))]
    summary = [line for line in lines if re.fullmatch(r"\d+ passed, \d+ failed", line.strip())]
    unknown = re.search(r"unknown outputs: (\d+)", result.stdout)
    assert summary and unknown, result.stdout[-2000:]

    passed, failed = map(int, re.findall(r"\d+", summary[-1]))
    failures = "\n".join(line for line in lines if line.startswith("FAIL"))
    if not expect_pass:
        return failed, failures
    assert int(unknown.group(1)) == 0, failures
    assert failed == 0, failures
    assert passed > 1000
    return failed, failures


def test_rtl(tmp_path):
    run_bench(ROOT / "rtl" / "wake_seq.sv", "rtl", tmp_path)


def test_mapped_netlist(tmp_path):
    subprocess.run(["bash", "scripts/build_wake_seq.sh"], check=True, cwd=ROOT)
    run_bench(ROOT / "build" / "rtl" / "wake_seq.v", "mapped", tmp_path, mapped=True)


# ------------------------------------------------------------------------------
# Broken designs
# ------------------------------------------------------------------------------
# Deliberate test bugs. Each replacement is applied to a copy of the RTL in a
# temporary folder, and the testbench must report the named output.

@pytest.mark.parametrize("tag, original, broken, message", [
    ("reset_state",   "asleep   <= 1'b1;", "asleep   <= 1'b0;", "hdr_n"),
    ("iso_edge",      "negedge gated_clk or", "posedge gated_clk or", "iso"),
    ("boost_short",   "assign boost    = waking_only;", "assign boost    = waking_only & clk;", "boost"),
    ("gate_open",     "~(asleep_only & sleep)", "1'b1", "gated clock moved"),
    ("gate_release",  " | ~reset_sync_n;", ";", "release edges"),
    ("one_flop_sync", "reset_sync_n <= reset_meta_n;", "reset_sync_n <= 1'b1;", "release edges"),
    ("ready_raw",     "assign ready    = active_only;", "assign ready    = active;", "ready before recovery edge"),
    ("no_recovery",   "isolated <= ~legal | (sleep", "isolated <= (sleep", "isolated flop after recovery"),
])
def test_broken_design_fails(tmp_path, tag, original, broken, message):
    text = (ROOT / "rtl" / "wake_seq.sv").read_text()
    assert original in text
    design = tmp_path / f"wake_seq_{tag}.sv"
    design.write_text(text.replace(original, broken, 1))
    failed, failures = run_bench(design, tag, tmp_path, expect_pass=False)
    assert failed > 0
    assert message in failures


def test_garbled_design_fails(tmp_path):
    design = tmp_path / "wake_seq_garbled.sv"
    design.write_text((ROOT / "rtl" / "wake_seq.sv").read_text().replace("endmodule", "", 1))
    with pytest.raises(subprocess.CalledProcessError):
        run_bench(design, "garbled", tmp_path)


def test_missing_design_fails(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        run_bench(tmp_path / "absent.sv", "missing", tmp_path)
