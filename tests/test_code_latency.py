import os
import re
import subprocess
from pathlib import Path

import stimulus

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/albrix_pkg.sv", "rtl/albrix_logic.sv", "rtl/cal_search.sv", "rtl/thermo_encoder.sv"]


def cell_models():
    verilog = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [verilog / "sg13g2_stdcell.v", verilog / "sg13g2_udp.v"]
    assert all(m.is_file() for m in models), "PDK_ROOT does not point at the IHP kit"
    return [str(m) for m in models]


def test_step_pairs_with_its_code(tmp_path):
    # The testbench counts edges on its own, so this checks the constant the
    # post scripts use against the RTL itself.
    vvp = tmp_path / "code_latency.vvp"
    subprocess.run(["iverilog", "-g2012", "-gno-specify", "-s", "code_latency_tb", "-o", str(vvp)]
                   + RTL + ["tests/rtl/code_latency_tb.sv"] + cell_models(),
                   cwd=ROOT, check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, check=True, capture_output=True, text=True)
    latencies = [int(n) for n in re.findall(r"code_latency = (\d+)", done.stdout)]
    assert len(latencies) == 2, done.stdout
    assert latencies == [stimulus.CODE_LATENCY] * 2
