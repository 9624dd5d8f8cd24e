import re
import subprocess
import sys
from pathlib import Path

import pytest

from tools import logic_bench
from tools.logic_bench import BenchError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
FIGURE = re.compile(r"^(\w+) = (\d+)$")


def read_case(name):
    return (CASES / name).read_text()


def test_logic_summary_known_answer():
    print("a clean log of 4 calibrations gives 0 failures")
    assert logic_bench.parse_logic(read_case("logic_bench_pass.txt")) == (4, 0)


def test_logic_failures_are_counted():
    print("a log with 3 failing calibrations of 5 reports 3")
    assert logic_bench.parse_logic(read_case("logic_bench_failures.txt")) == (5, 3)


@pytest.mark.parametrize("case", ["logic_bench_missing_summary.txt", "logic_bench_garbled_count.txt",
                                  "logic_bench_unlisted_failure.txt", "logic_reset_pass.txt"])
def test_bad_logic_summary_fails(case):
    print(f"{case} must not give a figure")
    with pytest.raises(BenchError):
        logic_bench.parse_logic(read_case(case))


def test_repeated_logic_summary_fails():
    print("two summary lines must fail")
    text = read_case("logic_bench_pass.txt")
    with pytest.raises(BenchError):
        logic_bench.parse_logic(text + "logic bench: 4 calibrations, 0 failures\n")


def test_reset_summary_known_answers():
    print("unknown bits after reset and after the calibration add up")
    assert logic_bench.parse_reset(read_case("logic_reset_pass.txt")) == 0
    assert logic_bench.parse_reset(read_case("logic_reset_unknown.txt")) == 5


@pytest.mark.parametrize("case", ["logic_reset_garbled_count.txt", "logic_bench_pass.txt"])
def test_bad_reset_summary_fails(case):
    print(f"{case} must not give a figure")
    with pytest.raises(BenchError):
        logic_bench.parse_reset(read_case(case))


@pytest.mark.parametrize("case", ["logic_broken.sv", "logic_fatal.sv"])
def test_bench_that_fails_is_an_error(tmp_path, monkeypatch, case):
    print(f"{case} must end the run with an error")
    monkeypatch.setattr(logic_bench, "SOURCES", [])
    monkeypatch.setattr(logic_bench, "BENCHES", {"logic_bench": CASES / case})
    with pytest.raises(BenchError):
        logic_bench.run("logic_bench", tmp_path)


def test_time_out_is_an_error(tmp_path, monkeypatch):
    print("a testbench that never finishes must time out")
    monkeypatch.setattr(logic_bench, "SOURCES", [])
    monkeypatch.setattr(logic_bench, "BENCHES", {"logic_bench": CASES / "logic_forever.sv"})
    monkeypatch.setattr(logic_bench, "RUN_LIMIT_S", 2)
    with pytest.raises(BenchError, match="took over"):
        logic_bench.run("logic_bench", tmp_path)


def test_missing_tool_is_an_error(tmp_path, monkeypatch):
    print("a missing iverilog must fail before any run")
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None)
    with pytest.raises(BenchError, match="not installed"):
        logic_bench.run("logic_bench", tmp_path)


def test_missing_source_is_an_error(tmp_path, monkeypatch):
    print("a missing source file must fail")
    monkeypatch.setattr(logic_bench, "SOURCES", [tmp_path / "none.sv"])
    with pytest.raises(BenchError, match="no such file"):
        logic_bench.run("logic_bench", tmp_path)


def test_no_folder_prints_no_figure(monkeypatch, capsys):
    print("without --folder or SIGNOFF_DIR the script fails")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(sys, "argv", ["logic_bench"])
    assert logic_bench.main() != 0
    assert "=" not in capsys.readouterr().out


def test_clean_logic(tmp_path):
    print("running the logic bench and the reset test on the committed logic and model")
    run = subprocess.run([sys.executable, "-m", "tools.logic_bench", "--folder", str(tmp_path)],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(run.stderr)
    assert run.returncode == 0
    figures = {}
    for line in run.stdout.splitlines():
        found = FIGURE.match(line)
        assert found, f"unexpected output {line!r}"
        figures[found[1]] = int(found[2])
    assert figures.keys() == {"failures", "unknown_outputs", "calibrations"}
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["calibrations"] >= 40

    # check that the table holds entries whose expected codes need the gate's history
    moved = re.findall(r"^history of the gate moves the expected codes of (\d+) of (\d+) calibrations$",
                       (tmp_path / "logic_bench.log").read_text(), re.MULTILINE)
    assert len(moved) == 1 and int(moved[0][0]) > 0
