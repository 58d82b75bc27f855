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

pytestmark = pytest.mark.skipif(
    shutil.which("iverilog") is None or not KIT_VERILOG.is_dir(),
    reason="needs iverilog and the kit's Verilog models",
)


def run_bench(design, tag, tmp_path):
    program = tmp_path / f"wake_seq_{tag}.vvp"
    sources = [KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v", design,
               ROOT / "tests" / "rtl" / "wake_seq_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(program)]
                   + [str(source) for source in sources], check=True, cwd=ROOT)
    result = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=ROOT, timeout=300)
    assert result.returncode == 0, result.stderr

    lines = [line for line in result.stdout.splitlines() if not line.startswith(("VCD", "$finish"))]
    summary = [line for line in lines if re.fullmatch(r"\d+ passed, \d+ failed", line.strip())]
    unknown = re.search(r"unknown outputs: (\d+)", result.stdout)
    assert summary and unknown, result.stdout[-2000:]

    passed, failed = map(int, re.findall(r"\d+", summary[-1]))
    failures = "\n".join(line for line in lines if line.startswith("FAIL"))
    assert int(unknown.group(1)) == 0, failures
    assert failed == 0, failures
    assert passed > 1000


def test_rtl(tmp_path):
    run_bench(ROOT / "rtl" / "wake_seq.sv", "rtl", tmp_path)


@pytest.mark.skipif(shutil.which("yosys") is None, reason="needs yosys")
def test_mapped_netlist(tmp_path):
    subprocess.run(["bash", "scripts/build_wake_seq.sh"], check=True, cwd=ROOT)
    run_bench(ROOT / "build" / "rtl" / "wake_seq.v", "mapped", tmp_path)
