import pytest

from tools import model_records
from tools.model_bench import BenchError


def line(vref, error, model_c1=83, transistor_c1=83):
    return (f"model ff_125C_1v89 vref={vref}: vt_code_error={error}, model_vt_code={121 + error}, "
            f"transistor_vt_code=121, model_c1={model_c1}, transistor_c1={transistor_c1}, eta=0.706")


def test_crossing_counts_misses():
    print("counting runs outside +-2 codes and runs whose c1 differs")
    text = "\n".join([line(1.2005, 3, 84), line(1.1995, 0), line(1.2, -3, 82), line(1.201, 2)])
    results = model_records.parse_crossing(text, 4)
    assert [vref for vref, _ in results] == [1.1995, 1.2, 1.2005, 1.201]
    lines, misses = model_records.crossing_table("command", results)
    assert misses == 2
    assert "2 outside ±2 codes, 2 with c1 differing" in lines[0]


def test_crossing_fails_on_a_missing_or_garbled_run():
    print("checking that a missing run or a garbled figure fails")
    with pytest.raises(BenchError, match="1 of 2"):
        model_records.parse_crossing(line(1.2, 0), 2)
    with pytest.raises(BenchError):
        model_records.parse_crossing(line(1.2, 0).replace("vt_code_error=0", "vt_code_error=x"), 1)
    with pytest.raises(BenchError):
        model_records.parse_crossing(line(1.2, 0).replace("vref=1.2", ""), 1)


def test_threshold_table_against_the_ideal_move():
    print("a shift of 23.4375 mV is 10 codes, and the table gives each code move's difference")
    rows = [(-10, 110, 189, 172), (0, 111, 189, 176), (10, 112, 190, 180)]
    table = model_records.threshold_table("params.txt", "tt_027C_1v80", rows)
    body = [entry for entry in table if entry.startswith("| +") or entry.startswith("| -")]
    assert body[0] == "| -10 mV | 110 | 189 | 172 | -4 | -4.3 | +0.3 |"
    assert body[2] == "| +10 mV | 112 | 190 | 180 | +4 | +4.3 | -0.3 |"
