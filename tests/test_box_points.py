import numpy as np
import pytest

from tests.conversion_logs import LOG, make_run
from tools import box_points
from tools.knee_correction import KneeError, LSB_MV, Readout

def test_points_known_answer(tmp_path):
    print("two points under a knee of 28 codes: 3 c1 - c2 + 29 against the line, in both orders")
    line_a = 150 * LSB_MV / 1e3
    line_b = 120 * LSB_MV / 1e3
    make_run(tmp_path, {"tt_125C_1v80": LOG.format(c1=100, c2=180, line=line_a, error=-90),
                        "sf_n40C_1v71_sample_2": LOG.format(c1=90, c2=160, line=line_b, error=-90)})
    rows = box_points.collect_points(tmp_path)
    record = tmp_path / "points.csv"
    box_points.write_points(rows, "test run", record)
    run, read = box_points.read_points(record)
    assert run == "test run" and len(read) == 2
    for order in (read, read[::-1]):
        done, errors = box_points.errors_under(Readout.knee(28), order)
        found = {row["corner"]: error for row, error in zip(done, errors)}
        assert found["tt_125C_1v80"] == pytest.approx((149 - 150) * LSB_MV, abs=1e-3)
        assert found["sf_n40C_1v71"] == pytest.approx((139 - 120) * LSB_MV, abs=1e-3)
        assert "worst +44.5 mV at sf_n40C_1v71 2" in box_points.summary(Readout.knee(28), order)[-1]


def test_failed_point_is_recorded(tmp_path):
    print("a point whose conversion printed no figures is kept as failed")
    make_run(tmp_path, {"tt_125C_1v80": LOG.format(c1=100, c2=180, line=0.35, error=-90),
                        "ss_125C_1v71": "conversion: conversion.sp failed, see conversion.log\n"})
    rows = box_points.collect_points(tmp_path)
    assert sorted(row["status"] for row in rows) == ["failed", "ok"]
    record = tmp_path / "points.csv"
    box_points.write_points(rows, "test run", record)
    _, read = box_points.read_points(record)
    done, errors = box_points.errors_under(Readout.knee(28), read)
    assert len(done) == 1 and np.isfinite(errors).all()
    assert any("ss_125C_1v71 nominal: failed" in line for line in box_points.summary(Readout.knee(28), read))


def test_missing_or_garbled_record_fails(tmp_path):
    print("a missing record, a record without its run line or a row without a status must fail")
    with pytest.raises(KneeError):
        box_points.read_points(tmp_path / "none.csv")
    path = tmp_path / "points.csv"
    path.write_text("corner,sample,c1,c2,vt_line_v,two_point_vt_error_mv,status\ntt,nominal,1,2,0.3,-9,ok\n")
    with pytest.raises(KneeError):
        box_points.read_points(path)
    path.write_text("# run\ncorner,sample,c1,c2,vt_line_v,two_point_vt_error_mv,status\ntt,nominal,1,2,0.3,-9,\n")
    with pytest.raises(KneeError):
        box_points.read_points(path)
    with pytest.raises(KneeError):
        box_points.collect_points(tmp_path / "empty")


def test_by_corner_known_answer(tmp_path):
    print("a nominal run and two samples at one corner give its nominal and the samples' range")
    make_run(tmp_path, {"tt_027C_1v80": LOG.format(c1=100, c2=180, line=150 * LSB_MV / 1e3, error=-90),
                        "tt_027C_1v80_sample_1": LOG.format(c1=100, c2=181, line=150 * LSB_MV / 1e3, error=-90),
                        "tt_027C_1v80_sample_2": LOG.format(c1=101, c2=181, line=150 * LSB_MV / 1e3, error=-90)})
    rows = box_points.collect_points(tmp_path)
    assert box_points.by_corner(Readout.knee(28), rows) == ["tt_027C_1v80: -2.3 mV, 2 samples -4.7 to +2.3 mV"]
