import pytest

from tools import datasheet_plots
from tools.wrdata import TableError


def test_run_figures(tmp_path):
    print("reading a conversion's log, and failing on a missing one or a missing error")
    path = tmp_path / "command.log"
    path.write_text("vt_error_mv = -9.75\nc1 = 111\nnote: a line without a figure\n")
    assert datasheet_plots.run_figures(path) == {"vt_error_mv": -9.75, "c1": 111.0}
    with pytest.raises(TableError):
        datasheet_plots.run_figures(tmp_path / "absent.log")
    path.write_text("c1 = 111\n")
    with pytest.raises(TableError):
        datasheet_plots.run_figures(path)
    path.write_text("vt_error_mv = abc\n")
    with pytest.raises(ValueError):
        datasheet_plots.run_figures(path)
