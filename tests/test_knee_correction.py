import numpy as np
import pytest

from tests.conversion_logs import LOG, make_run
from tools import knee_correction
from tools.knee_correction import LSB_MV as LSB, KneeError, Readout


def test_knee_from_errors_known_answer():
    print("errors from -95 to -118 mV have their midpoint at -106.5 mV, 45 codes")
    assert knee_correction.knee_from_errors([-95.0, -118.0, -100.0]) == 45
    assert knee_correction.knee_from_errors([-118.0, -100.0, -95.0]) == 45


def test_knee_uses_both_ends():
    print("the midpoint of the ends, not the mean: -10 and -50 mV give 13 codes, a third value leaves it")
    assert knee_correction.knee_from_errors([-10.0, -50.0]) == 13
    assert knee_correction.knee_from_errors([-10.0, -49.0, -48.0, -50.0]) == 13


def test_knee_sign():
    print("a reading above the line gives a negative knee")
    assert knee_correction.knee_from_errors([20.0, 30.0]) == -11


@pytest.mark.parametrize("errors", [[], [-100.0], [-100.0, float("nan")]])
def test_knee_from_too_few_or_bad_errors_fails(errors):
    print(f"errors {errors} must fail")
    with pytest.raises(KneeError):
        knee_correction.knee_from_errors(errors)


MAP_TEXT = "// title\n`define TOLTAP_MAP_C1 700\n`define TOLTAP_MAP_C2 -200\n`define TOLTAP_MAP_OFFSET -3001\n"


def test_read_map(tmp_path):
    print("the include file gives its three defines")
    path = tmp_path / "map.svh"
    path.write_text(MAP_TEXT)
    assert knee_correction.read_map(path) == Readout(700, -200, -3001)


@pytest.mark.parametrize("text", ["", MAP_TEXT.replace("-3001", ""), MAP_TEXT.replace("700", "7x0"),
                                  MAP_TEXT + "`define TOLTAP_MAP_C2 -100\n",
                                  MAP_TEXT.replace("TOLTAP_MAP_C1", "TOLTAP_MAP_CI")])
def test_garbled_map_fails(tmp_path, text):
    print(f"include text {text!r} must fail")
    path = tmp_path / "map.svh"
    path.write_text(text)
    with pytest.raises(KneeError):
        knee_correction.read_map(path)


def test_missing_map_fails(tmp_path):
    print("a missing include file must fail")
    with pytest.raises(KneeError):
        knee_correction.read_map(tmp_path / "none.svh")


def test_committed_map_is_readable():
    print("the committed include file holds one map")
    assert isinstance(knee_correction.read_map(), Readout)


def test_map_code_rounds_and_clamps():
    print("3 c1 - c2 + 1 + 28 for c1 100 and c2 180, then rounding half up and the clamps")
    assert Readout.knee(28).code(100, 180) == 149
    assert Readout.knee(28).knee_codes() == 28
    assert Readout(768, -256, 256 + 128).code(100, 180) == 122
    assert Readout(768, -256, 256 + 127).code(100, 180) == 121
    assert Readout(768, -256, -256 * 200 - 128).code(10, 100) == 0
    assert Readout(768, -256, -256 * 60 - 128).code(10, 0) == 0
    assert Readout(768, -256, -256 * 60 - 129).code(10, 1) == 0
    assert Readout(2048, 0, 0).code(200, 0) == 1023
    assert Readout(512, -128, 0).knee_codes() is None


def test_fit_map_known_answer():
    print("conversions made from a map of 2.5 c1 - 0.75 c2 + 20 are fitted back to it")
    c1 = np.array([60, 75, 90, 100, 120])
    c2 = np.array([140, 170, 150, 200, 230])
    line_v = (2.5 * c1 - 0.75 * c2 + 20) * knee_correction.LSB_MV / 1e3
    readout = knee_correction.fit_map(c1, c2, line_v)
    assert readout == Readout(640, -192, 5120)
    assert np.allclose(knee_correction.exact_errors_mv(readout, c1, c2, line_v), 0, atol=1e-9)
    assert np.all(np.abs(knee_correction.map_errors_mv(readout, c1, c2, line_v)) <= knee_correction.LSB_MV / 2 + 1e-9)


def test_fit_map_keeps_the_c2_weight_within_its_limit():
    print("a map that wants -3 on c2 is held at -2, and the spread left is found, in both orders")
    c1 = np.array([60, 75, 90, 100, 120])
    c2 = np.array([140, 170, 150, 200, 230])
    line_v = (2.0 * c1 - 3.0 * c2 + 500) * knee_correction.LSB_MV / 1e3
    for order in (slice(None), slice(None, None, -1)):
        readout = knee_correction.fit_map(c1[order], c2[order], line_v[order])
        assert readout.c2_weight == -512
        errors = knee_correction.exact_errors_mv(readout, c1, c2, line_v)
        assert errors.max() - errors.min() > 10


@pytest.mark.parametrize("bad", ["short", "nan"])
def test_fit_map_fails_on_too_few_or_bad_points(bad):
    print(f"a fit on {bad} data must fail")
    c1, c2, line = [60.0, 75.0, 90.0, 100.0], [140.0, 170.0, 150.0, 200.0], [0.5, 0.52, 0.55, 0.6]
    if bad == "short":
        c1, c2, line = c1[:3], c2[:3], line[:3]
    else:
        line[2] = float("nan")
    with pytest.raises(KneeError):
        knee_correction.fit_map(c1, c2, line)


def test_collect_and_round_trip(tmp_path):
    print("two command logs are collected, recorded and read back")
    make_run(tmp_path, {"tt_027C_1v80": "cycles = 51\n" + LOG.format(c1=100, c2=180, line=0.45, error=-110.5),
                        "ff_125C_1v89_sample_3": LOG.format(c1=80, c2=160, line=0.33, error=-98)})
    rows = sorted(knee_correction.collect(tmp_path), key=lambda row: row["corner"])
    assert [(row["corner"], row["sample"], row["c1"], row["two_point_vt_error_mv"]) for row in rows] == \
        [("ff_125C_1v89", "3", 80.0, -98.0), ("tt_027C_1v80", "nominal", 100.0, -110.5)]
    record = tmp_path / "record.csv"
    knee_correction.write_record(rows, "test run", record)
    run, read = knee_correction.read_record(record)
    assert run == "test run" and read == [{name: row[name] for name in knee_correction.FIELDS} for row in rows]
    readout = knee_correction.readout_from_record(read, "knee")
    assert readout == Readout.knee(44)
    svh = tmp_path / "map.svh"
    errors = knee_correction.map_errors_mv(readout, [80, 100], [160, 180], [0.33, 0.45])
    knee_correction.write_map(readout, run, "knee", errors, svh)
    assert knee_correction.read_map(svh) == readout


def test_map_needs_the_five_corners():
    print("a map fit without the five lock corners' nominal runs must fail")
    rows = [{"corner": "tt_027C_1v80", "sample": "nominal", "c1": 100.0, "c2": 180.0, "vt_line_v": 0.45,
             "two_point_vt_error_mv": -100.0}]
    with pytest.raises(KneeError, match="five|lock|needs"):
        knee_correction.readout_from_record(rows, "map")


def test_collect_without_figure_fails(tmp_path):
    print("a command log without the two-point figure must fail")
    make_run(tmp_path, {"tt_027C_1v80": "cycles = 51\nc1 = 100\nc2 = 180\nvt_line_v = 0.45\n"})
    with pytest.raises(KneeError):
        knee_correction.collect(tmp_path)


def test_collect_empty_fails(tmp_path):
    print("a run folder with no conversion must fail")
    with pytest.raises(KneeError):
        knee_correction.collect(tmp_path)


def test_record_without_run_line_fails(tmp_path):
    print("a record that does not name its run must fail")
    record = tmp_path / "record.csv"
    record.write_text("corner,sample,c1,c2,vt_line_v,two_point_vt_error_mv\ntt,nominal,100,180,0.45,-100\n")
    with pytest.raises(KneeError):
        knee_correction.read_record(record)


def test_rounding_and_feasibility_known_answer():
    print("weights 3 and -1 round to within 2.5 codes, and a map's worst grows by that and 3 sigma")
    assert knee_correction.rounding_mv(Readout.knee(0)) == pytest.approx(2.5 * LSB, abs=1e-9)
    assert knee_correction.rounding_mv(Readout(-120, 512, 0)) == pytest.approx((632 / 512 + 0.5) * LSB, abs=1e-9)
    rows = [{"c1": 100.0, "c2": 180.0, "vt_line_v": (121 + 2) * LSB / 1e3},
            {"c1": 90.0, "c2": 160.0, "vt_line_v": (111 - 3) * LSB / 1e3}]
    for order in (rows, rows[::-1]):
        worst, bound = knee_correction.feasibility(Readout.knee(0), order, noise_codes=1.0)
        assert worst == pytest.approx(3 * LSB, abs=1e-9)
        assert bound == pytest.approx((3 + 2.5 + 3) * LSB, abs=1e-9)


def test_map_judged_at_own_points():
    print("a map whose own points lie 5 mV or less past its corners is kept, 6 mV past is not")
    corner = [{"c1": 100.0, "c2": 180.0, "vt_line_v": (121 - 4) * LSB / 1e3}]
    near = [{"c1": 90.0, "c2": 160.0, "vt_line_v": (111 - 6) * LSB / 1e3}]
    far = [{"c1": 90.0, "c2": 160.0, "vt_line_v": (111 - 7) * LSB / 1e3}]
    corners, points, kept = knee_correction.judge_at_points(Readout.knee(0), corner, near)
    assert (round(corners / LSB), round(points / LSB), kept) == (4, 6, True)
    assert knee_correction.judge_at_points(Readout.knee(0), corner, far)[2] is False
    with pytest.raises(KneeError):
        knee_correction.judge_at_points(Readout.knee(0), corner, [])
