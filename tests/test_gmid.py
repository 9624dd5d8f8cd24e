import csv
import math
from pathlib import Path

import pytest

from tools import gmid

CASES = Path(__file__).parent / "cases"


def parse(name, flavour="nfet_01v8", width=2.0, vdd=0.02):
    print(f"parsing {name}")
    return gmid.parse_table(CASES / name, flavour, (0.35,), width, vdd, step=0.01)


def test_known_sweep():
    rows = parse("gmid_sweep.txt")[0.35]
    assert list(rows["vgs"]) == pytest.approx([0.0, 0.01, 0.02])
    assert list(rows["gm_id"]) == pytest.approx([20.0, 10.0, 5.0])
    assert list(rows["id_w"]) == pytest.approx([0.5e-6, 1.0e-6, 2.0e-6])
    assert list(rows["gm_gds"]) == pytest.approx([2000.0, 1000.0, 400.0])
    assert rows["ft"][0] == pytest.approx(2e-5 / (2 * math.pi * 2e-15))
    assert rows["ft"][2] == pytest.approx(2e-5 / (2 * math.pi * 4e-15))


def test_pfet_sweep_reads_magnitudes():
    rows = parse("gmid_pfet_sweep.txt", flavour="pfet_01v8")[0.35]
    assert list(rows["vgs"]) == pytest.approx([0.0, 0.01, 0.02])
    assert list(rows["id"]) == pytest.approx([1e-6, 2e-6, 4e-6])
    assert list(rows["gm_id"]) == pytest.approx([20.0, 10.0, 5.0])


def test_width_scales_current_density():
    narrow = parse("gmid_sweep.txt", width=1.0)[0.35]
    assert list(narrow["id_w"]) == pytest.approx([1e-6, 2e-6, 4e-6])


@pytest.mark.parametrize("name", [
    "gmid_truncated.txt",
    "gmid_short_row.txt",
    "gmid_text_field.txt",
    "gmid_nan.txt",
    "gmid_missing_column.txt",
    "gmid_zero_current.txt",
    "gmid_reversed_sweep.txt",
    "gmid_absent.txt",
])
def test_garbled_table_fails(name):
    with pytest.raises(gmid.GmidError):
        parse(name)


def test_error_in_log_fails():
    with pytest.raises(gmid.GmidError):
        gmid.check_log((CASES / "gmid_error_log.txt").read_text())


def test_clean_log_passes():
    gmid.check_log("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 181\n")


@pytest.mark.parametrize("flavour, width, length", [
    ("nfet_01v8", 2.0, 0.5),
    ("nfet_01v8", 1.0, 1.5),
    ("pfet_01v8_lvt", 2.0, 1.5),
    ("nfet_01v8_lvt", 2.0, 0.35),
    ("pfet_01v8", 0.3, 1.5),
])
def test_size_on_edge_or_outside_fails(flavour, width, length):
    with pytest.raises(gmid.GmidError):
        gmid.check_bin(flavour, width, length)


def test_sizes_inside_bins_pass():
    for flavour, spec in gmid.FLAVOURS.items():
        for length in spec["lengths"]:
            gmid.check_bin(flavour, gmid.WIDTH, length)


def test_deck_sweeps_pfet_negative(tmp_path):
    text = gmid.deck_text("pfet_01v8", "ss_n40C_1v71", "/models/sky130.lib.spice", tmp_path / "t.txt")
    assert ".lib /models/sky130.lib.spice ss" in text
    assert ".temp -40.0" in text
    assert "dc vg 0 -1.7100 -0.0100" in text
    assert "Vd d 0 -0.8550" in text
    assert "set num_threads=1" in text
    assert text.count("sky130_fd_pr__pfet_01v8 W=2.0 L=") == len(gmid.FLAVOURS["pfet_01v8"]["lengths"])


def test_deck_refuses_edge_length(tmp_path):
    with pytest.raises(gmid.GmidError):
        gmid.deck_text("nfet_01v8", "tt_027C_1v80", "lib", tmp_path / "t.txt", lengths=(1.0,))


def test_csv_columns(tmp_path):
    rows = parse("gmid_sweep.txt")[0.35]
    path = tmp_path / "table.csv"
    gmid.write_csv(path, rows)
    with open(path) as handle:
        table = list(csv.DictReader(handle))
    assert list(table[0]) == list(gmid.COLUMNS)
    assert float(table[1]["gm_id"]) == pytest.approx(10.0)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert gmid.main([str(tmp_path)]) == 1
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    assert gmid.main([str(tmp_path)]) == 1
