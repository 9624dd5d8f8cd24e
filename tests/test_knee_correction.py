import pytest

from tools import knee_correction
from tools.knee_correction import KneeError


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


def test_read_knee(tmp_path):
    print("the include file gives its define")
    path = tmp_path / "knee.svh"
    path.write_text("// title\n`define TOLTAP_KNEE_CODES -12\n")
    assert knee_correction.read_knee(path) == -12


@pytest.mark.parametrize("text", ["", "`define TOLTAP_KNEE_CODES\n", "`define TOLTAP_KNEE_CODES 4x\n",
                                  "`define TOLTAP_KNEE_CODES 4\n`define TOLTAP_KNEE_CODES 5\n"])
def test_garbled_knee_fails(tmp_path, text):
    print(f"include text {text!r} must fail")
    path = tmp_path / "knee.svh"
    path.write_text(text)
    with pytest.raises(KneeError):
        knee_correction.read_knee(path)


def test_missing_knee_fails(tmp_path):
    print("a missing include file must fail")
    with pytest.raises(KneeError):
        knee_correction.read_knee(tmp_path / "none.svh")


def test_committed_knee_is_readable():
    print("the committed include file holds one knee")
    assert isinstance(knee_correction.read_knee(), int)


def make_run(folder, logs):
    for name, text in logs.items():
        log = folder / "spec" / "conversion" / name / "post.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)


def test_collect_and_round_trip(tmp_path):
    print("two post logs are collected, recorded and read back")
    make_run(tmp_path, {"tt_027C_1v80": "cycles = 51\ntwo_point_vt_error_mv = -110.5\n",
                        "ff_125C_1v89_sample_3": "two_point_vt_error_mv = -98\n"})
    rows = knee_correction.collect(tmp_path)
    assert sorted(rows) == [("ff_125C_1v89", "3", -98.0), ("tt_027C_1v80", "nominal", -110.5)]
    record = tmp_path / "record.csv"
    knee_correction.write_record(rows, "test run", record)
    run, errors = knee_correction.read_record(record)
    assert run == "test run" and sorted(errors) == [-110.5, -98.0]
    svh = tmp_path / "knee.svh"
    knee_correction.write_knee(knee_correction.knee_from_errors(errors), run, errors, svh)
    assert knee_correction.read_knee(svh) == 44


def test_collect_without_figure_fails(tmp_path):
    print("a post log without the two-point figure must fail")
    make_run(tmp_path, {"tt_027C_1v80": "cycles = 51\n"})
    with pytest.raises(KneeError):
        knee_correction.collect(tmp_path)


def test_collect_empty_fails(tmp_path):
    print("a run folder with no conversion must fail")
    with pytest.raises(KneeError):
        knee_correction.collect(tmp_path)


def test_record_without_run_line_fails(tmp_path):
    print("a record that does not name its run must fail")
    record = tmp_path / "record.csv"
    record.write_text("corner,sample,two_point_vt_error_mv\ntt,nominal,-100\n")
    with pytest.raises(KneeError):
        knee_correction.read_record(record)
