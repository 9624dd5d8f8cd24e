import numpy as np
import pytest

from tests.raw_files import write_raw
from tools import spice_runs
from tools.spice_runs import BenchError, operating_point, read_raw


def test_raw_fails_when_cut_or_missing(tmp_path):
    names = ["time", "v(tap3)"]
    path = tmp_path / "run.raw"
    with pytest.raises(BenchError, match="no such file"):
        read_raw(path)
    write_raw(path, names, [[0, 0.1], [1e-9, 0.2]], cut=8)
    with pytest.raises(BenchError, match="bytes"):
        read_raw(path)
    path.write_text("Title: test\nNo. Variables: 2\nNo. Points: 1\nValues:\n 0 0 0.1\n")
    with pytest.raises(BenchError, match="binary"):
        read_raw(path)
    write_raw(path, names, [[0, 0.1], [1e-9, float("nan")]])
    with pytest.raises(BenchError, match="finite"):
        read_raw(path)


def test_deck_gets_the_includes(tmp_path):
    print("copying a deck with includes after its title")
    source = tmp_path / "deck.sp"
    source.write_text("Title line\n.param level=0.1125 slope=0\nR1 a b $ROOT/x\n.end\n")
    spice_runs.write_deck(source, tmp_path / "out.sp", [tmp_path / "header.spice"],
                           {".param level=0.1125 slope=0": ".param level=0.2 slope=1e5"})
    lines = (tmp_path / "out.sp").read_text().splitlines()
    assert lines[0] == "Title line"
    assert lines[1] == f".include {tmp_path / 'header.spice'}"
    assert lines[2] == ".param level=0.2 slope=1e5"
    assert lines[3] == f"R1 a b {spice_runs.ROOT}/x"
    with pytest.raises(BenchError, match="not found"):
        spice_runs.write_deck(source, tmp_path / "out.sp", [], {"missing line": "x"})


def test_operating_point_names_nodes(tmp_path):
    print("reading one operating point, with bare node names made v(node)")
    path = tmp_path / "op.raw"
    write_raw(path, ["v(lvl24)", "xdac.t3", "i(vvdd)"], [[0.105, 0.014, -2e-6]], plot="Operating Point")
    assert operating_point(path) == {"v(lvl24)": 0.105, "v(xdac.t3)": 0.014, "i(vvdd)": -2e-6}

    print("checking that two points are not taken for one operating point")
    write_raw(path, ["v(lvl24)"], [[0.105], [0.106]])
    with pytest.raises(BenchError, match="one operating point"):
        operating_point(path)
