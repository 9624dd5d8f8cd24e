import numpy as np
import pytest

from tools import comparator_scan as scan
from tools.comparator_scan import ScanError
from tools.spice_runs import read_raw
from tests.raw_files import write_raw

VDD = 1.8


def point(probe_mv, high, step=scan.COARSE_S, natural_mv=-1.0):
    return {"step": step, "probe": probe_mv * 1e-3, "tap": 0.1125 + natural_mv * 1e-3, "level": 0.1125,
            "input_mv": probe_mv + natural_mv, "high": high}


def write_points(path, rows, finish=True):
    lines = [f"point {step:.4g} {probe:.9g} {tap:.9g} {level:.9g} {decision:.6g}"
             for step, probe, tap, level, decision in rows]
    path.write_text("\n".join(lines + (["done"] if finish else [])) + "\n")


def test_disorder_counts():
    print("counting the decisions out of order in known lists")
    assert scan.disorder([False, False, True, True]) == 0
    assert scan.disorder([True, True, True]) == 0
    assert scan.disorder([False, True, False, True, True]) == 1
    assert scan.disorder([False, True, True, False, False, True]) == 2
    assert scan.disorder([True, False]) == 1


def test_trial_disorder_adds_step_dependence():
    print("counting a scan that is monotonic at each step but turns 1 mV apart")
    coarse = [point(probe, probe >= 1) for probe in (-2, -1, 0, 0.6, 1, 2)]
    fine = [point(probe, probe >= 0, scan.FINE_S) for probe in (-2.5, -1.5, -0.5, 0.5, 1.5)]
    assert scan.trial_disorder(coarse + fine) == 1

    print("and one with a flip at the coarse step alone")
    coarse = [point(probe, probe in (0, 2)) for probe in (-2, -1, 0, 1, 2)]
    fine = [point(probe, probe >= 0, scan.FINE_S) for probe in (-1.5, -0.5, 0.5, 1.5, 2.5)]
    assert scan.trial_disorder(coarse + fine) == 1

    print("and one that agrees at both steps, the fine step reading the tap 0.2 mV lower")
    coarse = [point(probe, probe >= 0.5) for probe in (-2, -1, 0, 0.5, 1, 2)]
    fine = [point(probe, probe >= 0.5, scan.FINE_S, natural_mv=-1.2) for probe in (-2, 0.5, 2)]
    assert scan.trial_disorder(coarse + fine) == 0


def test_trial_disorder_needs_both_steps():
    coarse = [point(probe, probe >= 0) for probe in (-1, 0, 1)]
    with pytest.raises(ScanError, match="steps"):
        scan.trial_disorder(coarse)


def test_trip_point_in_both_orders():
    print("picking the turn from points given rising and falling")
    points = [point(probe, probe >= 1.5) for probe in (-1.0, 0.5, 1.0, 1.5, 3.0)]
    assert scan.trip_point(points) == pytest.approx(0.25)
    assert scan.trip_point(points[::-1]) == pytest.approx(0.25)

    print("a low decision above the turn does not move it")
    points.append(point(4.0, False))
    assert scan.trip_point(points[::-1]) == pytest.approx(0.25)


def test_trip_point_fails_without_both_decisions():
    with pytest.raises(ScanError):
        scan.trip_point([point(probe, True) for probe in (-1, 0, 1)])
    with pytest.raises(ScanError):
        scan.trip_point([point(probe, False) for probe in (-1, 0, 1)])
    with pytest.raises(ScanError, match="below"):
        scan.trip_point([point(-1, True), point(1, False)])


def test_worst_keeps_sign_in_both_orders():
    assert scan.worst([0.1, -0.5]) == -0.5
    assert scan.worst([-0.5, 0.1]) == -0.5
    assert scan.worst([0.2, -0.1]) == 0.2
    with pytest.raises(ScanError):
        scan.worst([])


def test_parse_points_known_answer(tmp_path):
    print("reading a run's points")
    path = tmp_path / "run.txt"
    write_points(path, [(5e-9, 1e-3, 0.1110, 0.1125, 1.8), (5e-10, -2e-3, 0.1110, 0.1125, 1e-6)])
    first, second = scan.parse_points(path, VDD)
    assert first["high"] and not second["high"]
    assert first["input_mv"] == pytest.approx(-0.5)
    assert second["input_mv"] == pytest.approx(-3.5)
    assert second["step"] == pytest.approx(5e-10)


def test_parse_points_fails_on_bad_output(tmp_path):
    print("checking that a missing, cut, garbled or undecided run fails")
    path = tmp_path / "run.txt"
    with pytest.raises(ScanError, match="no such file"):
        scan.parse_points(path, VDD)

    write_points(path, [(5e-9, 1e-3, 0.111, 0.1125, 1.8)], finish=False)
    with pytest.raises(ScanError, match="finish"):
        scan.parse_points(path, VDD)

    path.write_text("point 5e-09 0.001 0.111 0.1125\ndone\n")
    with pytest.raises(ScanError, match="not understood"):
        scan.parse_points(path, VDD)

    path.write_text("point 5e-09 0.001 0.1.11 0.1125 1.8\ndone\n")
    with pytest.raises(ScanError, match="garbled"):
        scan.parse_points(path, VDD)

    write_points(path, [(5e-9, 1e-3, 0.111, 0.1125, 0.9)])
    with pytest.raises(ScanError, match="undecided"):
        scan.parse_points(path, VDD)

    path.write_text("done\n")
    with pytest.raises(ScanError, match="no points"):
        scan.parse_points(path, VDD)


def test_raw_state_known_answer(tmp_path):
    print("reading node voltages between two saved points")
    names = ["time", "v(tap3)", "v(xtop.level)", "v(m.xtop.xatten.x0.msky130_fd_pr__nfet_01v8#body)",
             "v(xtop.xcell_b0.a_27_47#)", "i(vvdd)"]
    path = tmp_path / "run.raw"
    write_raw(path, names, [[0, 0.1, 0.11, 0.0, 1.8, -1e-5], [2e-9, 0.2, 0.13, 0.5, 0.0, -2e-5]])
    found, values = read_raw(path)
    state = scan.state_at(found, values, 0.5e-9)
    assert state["v(tap3)"] == pytest.approx(0.125)
    assert state["v(xtop.level)"] == pytest.approx(0.115)
    assert "i(vvdd)" not in state
    with pytest.raises(ScanError, match="outside"):
        scan.state_at(found, values, 3e-9)

    print("writing initial conditions without the devices' internal nodes")
    scan.write_state(tmp_path / "state.spice", state)
    text = (tmp_path / "state.spice").read_text()
    assert ".ic v(tap3)=0.125\n" in text
    assert "#body" not in text
    assert ".ic v(xtop.xcell_b0.a_27_47#)=1.35" in text


def test_state_needs_tap3(tmp_path):
    with pytest.raises(ScanError, match="tap3"):
        scan.write_state(tmp_path / "state.spice", {"v(xtop.level)": 0.1})


def test_shift_sources_known_answer():
    print("starting a sequence's waves at a later time")
    text = "* written by the model bench\nVtap_rst tap_rst 0 pwl(0 0 300e-9 0 301e-9 1.8 350e-9 1.8 351e-9 0)\n"
    shifted = scan.shift_sources(text, 300.5e-9)
    assert shifted.splitlines()[0].startswith("*")
    numbers = [float(value) for value in shifted.splitlines()[1].split("pwl(")[1].rstrip(")").split()]
    assert numbers[:2] == pytest.approx([0, 0.9])
    assert numbers[2:] == pytest.approx([0.5e-9, 1.8, 49.5e-9, 1.8, 50.5e-9, 0])
    with pytest.raises(ScanError):
        scan.shift_sources("Vx x 0 dc 1\n", 0)


def test_window_corners(tmp_path):
    print("writing the step window after two strobes")
    path = tmp_path / "window.spice"
    scan.write_window(path, [250e-9, 550e-9], 0.25e-9)
    numbers = [float(value) for value in path.read_text().split("pwl(")[1].split(")")[0].split()]
    times = numbers[0::2]
    assert len(times) == 1 + 2 * 21
    assert times[1] == pytest.approx(250e-9)
    assert times[21] == pytest.approx(255e-9)
    assert times[22] == pytest.approx(550e-9)
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    scan.write_window(path, [250e-9], None)
    assert "Vwindow" not in path.read_text()


class FakeComparator:
    """Stands in for ngspice behind the scan's runner: tap3 steps by 1 mV a slot from 110 mV against
    a 112.5 mV level, and the comparator trips at a known input, moved by a forced decision before."""

    TRIPS_MV = {"c1": 0.8, "c1p1": -0.3}
    AFTER_MV = {"high": 0.12, "low": -0.05}
    LEVEL_V = 0.1125

    def __init__(self, slots, c1):
        self.slot = {"c1": slots.index(c1), "c1p1": slots.index(c1 + 1)}

    def tap(self, slot):
        return 0.110 + 0.001 * slot

    def task(self, folder):
        label, _, part = folder.name[len("scan_"):].partition("_")
        return label, part

    def save_state(self, runner, name, sources, state, window, force, stop, start=0.0):
        runner.runs += 1
        names = ["time", "v(cmp)", "v(tap3)", "v(xtop.level)"]
        if name == "scan_prefix":
            times = np.arange(0.0, stop + 0.5e-9, 1e-9)
            taps = [self.tap(int(time // scan.SLOT_S)) for time in times]
            return names, np.array([[time, 0.0, tap, self.LEVEL_V] for time, tap in zip(times, taps)])
        label, _ = self.task(runner.folder)
        before = self.tap(self.slot[label] - 1)
        decision = VDD if (before + force - self.LEVEL_V) > 0 else 0.0
        return names, np.array([[start, 0.0, before, self.LEVEL_V], [stop, decision, before, self.LEVEL_V]])

    def points(self, runner, name, sources, state, window, start, probes, step, low=0.0, high=0.0, halvings=0):
        runner.runs += 1
        label, part = self.task(runner.folder)
        tap = self.tap(self.slot[label])
        trip_mv = self.TRIPS_MV[label] + self.AFTER_MV.get(part.replace("after_", ""), 0.0)

        def decide(probe, at):
            input_mv = (tap + probe - self.LEVEL_V) * 1e3
            return {"step": at, "probe": probe, "tap": tap, "level": self.LEVEL_V, "input_mv": input_mv,
                    "high": input_mv > trip_mv}

        found = [decide(probe, step) for probe in probes]
        for _ in range(halvings):
            middle = decide((low + high) / 2, scan.COARSE_S)
            found.append(middle)
            low, high = (low, middle["probe"]) if middle["high"] else (middle["probe"], high)
        return found


def run_fake_scan(tmp_path, monkeypatch, workers):
    slots = [255, 0, 128, 64, 96, 112, 104, 108, 110, 109]
    fake = FakeComparator(slots, 109)
    monkeypatch.setattr(scan.Runner, "save_state", lambda runner, *args, **kw: fake.save_state(runner, *args, **kw))
    monkeypatch.setattr(scan.Runner, "points", lambda runner, *args, **kw: fake.points(runner, *args, **kw))
    folder = tmp_path / f"workers_{workers}"
    folder.mkdir()
    return folder, scan.comparator_scan(folder, [], slots, 109, VDD, window_s=0.25e-9, workers=workers)


@pytest.mark.parametrize("workers", [1, 4])
def test_scan_known_answer(tmp_path, monkeypatch, workers):
    print(f"scanning a comparator of known trip points with {workers} runs at once")
    folder, figures = run_fake_scan(tmp_path, monkeypatch, workers)
    assert figures["scan_disorder"] == 0
    assert figures["trip_c1_mv"] == pytest.approx(0.8, abs=0.04)
    assert figures["scan_c1_trip_mv"] == pytest.approx(0.8, abs=0.26)
    assert figures["scan_c1p1_trip_mv"] == pytest.approx(-0.3, abs=0.26)
    assert figures["scan_c1_after_high_mv"] - figures["scan_c1_after_low_mv"] == pytest.approx(0.17, abs=0.07)
    assert figures["trip_history_mv"] == pytest.approx(0.17, abs=0.07)
    assert figures["scan_c1_after_high_mv"] == pytest.approx(0.92, abs=0.07)
    assert figures["scan_c1p1_after_low_mv"] == pytest.approx(-0.35, abs=0.07)
    assert figures["scan_c1_replay_mv"] == 0.0
    assert figures["scan_runs"] == 14
    print("each run of the trials in a folder of its own, the trip refined at c1 alone")
    for label in ("c1", "c1p1"):
        for part in ("coarse", "fine", "after_high", "after_low"):
            assert (folder / f"scan_{label}_{part}" / f"scan_{label}_state.spice").is_file()
    assert (folder / "scan_c1_trip").is_dir()
    assert not (folder / "scan_c1p1_trip").exists()
    rows = (folder / "scan_points.txt").read_text().splitlines()
    assert rows[0] == "trial step probe_mv input_mv high"
    assert [row.split()[0] for row in rows[1:]] == ["c1"] * 21 + ["c1p1"] * 21


def test_scan_same_at_any_number_of_runs(tmp_path, monkeypatch):
    print("the same figures and points one run at a time and four at once")
    serial_folder, serial = run_fake_scan(tmp_path, monkeypatch, 1)
    parallel_folder, parallel = run_fake_scan(tmp_path, monkeypatch, 4)
    for figures in (serial, parallel):
        figures.pop("scan_cpu_s")
    assert serial == parallel
    assert (serial_folder / "scan_points.txt").read_text() == (parallel_folder / "scan_points.txt").read_text()


def test_scan_fails_when_a_run_fails(tmp_path, monkeypatch):
    print("a failed run of one trial fails the scan")
    slots = [255, 0, 128, 64, 96, 112, 104, 108, 110, 109]
    fake = FakeComparator(slots, 109)

    def failing_points(runner, *args, **kw):
        if runner.folder.name == "scan_c1p1_fine":
            raise scan.BenchError("scan_c1p1_5e-10.sp failed")
        return fake.points(runner, *args, **kw)

    monkeypatch.setattr(scan.Runner, "save_state", lambda runner, *args, **kw: fake.save_state(runner, *args, **kw))
    monkeypatch.setattr(scan.Runner, "points", failing_points)
    with pytest.raises(scan.BenchError, match="c1p1"):
        scan.comparator_scan(tmp_path, [], slots, 109, VDD, window_s=0.25e-9)
