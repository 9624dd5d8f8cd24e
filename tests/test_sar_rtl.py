import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_sequencer_bench(tmp_path):
    print("running the sequencer testbench in Icarus")
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = tmp_path / "toltap_sar_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(ROOT / "rtl/toltap_sar.sv"),
                    str(ROOT / "tests/rtl/toltap_sar_tb.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    print(run.stdout)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert summary, "testbench printed no summary"
    passed, failed = map(int, summary[-1])
    assert failed == 0 and passed > 0
    assert "FATAL" not in run.stdout + run.stderr
    assert run.returncode == 0
