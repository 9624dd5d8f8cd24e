import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_bench(folder, readout=None):
    """Build and run the sequencer testbench, with the readout map's three integers overridden
    if given."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = folder / "toltap_sar_tb.vvp"
    names = ("MAP_C1", "MAP_C2", "MAP_OFFSET")
    override = [] if readout is None else [f"-Ptoltap_sar_tb.{name}={value}" for name, value in zip(names, readout)]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), *override, "-o", str(image),
                    str(ROOT / "rtl/toltap_sar.sv"), str(ROOT / "tests/rtl/toltap_sar_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)


def knee(codes):
    return (768, -256, 256 * (1 + codes))


@pytest.mark.parametrize("readout", [None, knee(0), knee(45), knee(-30), knee(300), (-120, 407, 20000),
                                     (700, -200, -3001), (2048, 0, 0)])
def test_sequencer_bench(tmp_path, readout):
    print(f"running the sequencer testbench in Icarus, map {readout or 'as committed'}")
    run = run_bench(tmp_path, readout)
    print(run.stdout)
    summary = re.findall(r"^(\d+) passed, (\d+) failed$", run.stdout, re.MULTILINE)
    assert summary, "testbench printed no summary"
    passed, failed = map(int, summary[-1])
    assert failed == 0 and passed > 0
    assert "FATAL" not in run.stdout + run.stderr
    assert run.returncode == 0


def test_map_reaches_the_code(tmp_path):
    print("checking that a knee of 45 codes moves every reported code by 45")
    codes = {}
    for codes_added in (0, 45):
        run = run_bench(tmp_path, knee(codes_added))
        codes[codes_added] = [int(value) for value in re.findall(r"vt_code (\d+) \(map", run.stdout)]
    assert codes[0] and len(codes[0]) == len(codes[45])
    assert [high - low for low, high in zip(codes[0], codes[45])] == [45] * len(codes[0])

    print("checking that half a code rounds up and just under half rounds down")
    found = {}
    for offset in (256 + 128, 256 + 127):
        run = run_bench(tmp_path, (768, -256, offset))
        found[offset] = [int(value) for value in re.findall(r"vt_code (\d+) \(map", run.stdout)]
    assert [high - low for low, high in zip(found[256 + 127], found[256 + 128])] == [1] * len(codes[0])
    assert found[256 + 127] == codes[0]
