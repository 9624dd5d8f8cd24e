import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_bench(folder, knee=None):
    """Build and run the sequencer testbench, with the knee correction overridden if given."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = folder / "toltap_sar_tb.vvp"
    override = [] if knee is None else [f"-Ptoltap_sar_tb.KNEE={knee}"]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), *override, "-o", str(image),
                    str(ROOT / "rtl/toltap_sar.sv"), str(ROOT / "tests/rtl/toltap_sar_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("knee", [None, 0, 45, -30, 300])
def test_sequencer_bench(tmp_path, knee):
    print(f"running the sequencer testbench in Icarus, knee {knee if knee is not None else 'as committed'}")
    run = run_bench(tmp_path, knee)
    print(run.stdout)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert summary, "testbench printed no summary"
    passed, failed = map(int, summary[-1])
    assert failed == 0 and passed > 0
    assert "FATAL" not in run.stdout + run.stderr
    assert run.returncode == 0


def test_knee_reaches_the_code(tmp_path):
    print("checking that a knee of 45 codes moves every reported code by 45")
    codes = {}
    for knee in (0, 45):
        run = run_bench(tmp_path, knee)
        codes[knee] = [int(value) for value in re.findall(r"vt_code (\d+) \(knee", run.stdout)]
    assert codes[0] and len(codes[0]) == len(codes[45])
    assert [high - low for low, high in zip(codes[0], codes[45])] == [45] * len(codes[0])
