import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tools import noise
from tools.spice_runs import BenchError
from tools.wrdata import TableError

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def rc_run(tmp_path_factory):
    """ngspice's noise of the RC case, run into a scratch folder."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    folder = tmp_path_factory.mktemp("noise_rc")
    shutil.copy(CASES / "noise_rc.sp", folder)
    print("running ngspice on tests/cases/noise_rc.sp")
    run = subprocess.run(["ngspice", "-b", "noise_rc.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder
KT_300 = noise.BOLTZMANN * 300.15


def grid(start=1e3, stop=1e10, per_decade=20):
    decades = round(math.log10(stop / start))
    return np.logspace(math.log10(start), math.log10(stop), decades * per_decade + 1)


def test_integrate_known_spectra():
    print("integrating flat, 1/f and single-pole spectra with known integrals")
    frequency = grid()
    assert noise.integrate(frequency, np.full(frequency.shape, 4e-18)) == pytest.approx(
        4e-18 * (1e10 - 1e3), rel=2e-3)
    assert noise.integrate(frequency, 1e-12 / frequency) == pytest.approx(1e-12 * math.log(1e7), rel=1e-9)

    pole = 2e6
    power = 1e-16 / (1 + (frequency / pole) ** 2)
    exact = 1e-16 * pole * (math.atan(1e10 / pole) - math.atan(1e3 / pole))
    assert noise.integrate(frequency, power) == pytest.approx(exact, rel=2e-3)


def test_integrate_rejects_bad_spectra():
    print("checking that a falling, negative or unequal spectrum is refused")
    frequency = grid()
    with pytest.raises(TableError):
        noise.integrate(frequency[::-1], np.ones(frequency.shape))
    with pytest.raises(TableError):
        noise.integrate(frequency, -np.ones(frequency.shape))
    with pytest.raises(TableError):
        noise.integrate(frequency, np.ones(len(frequency) - 1))
    with pytest.raises(TableError):
        noise.integrate(frequency, np.full(frequency.shape, np.nan))


def test_settled_power_needs_a_spectrum_that_falls_away():
    print("checking that a spectrum still flat at the top of the sweep is refused")
    frequency = grid()
    with pytest.raises(TableError, match="top decade"):
        noise.settled_power(frequency, np.ones(frequency.shape), "flat")
    with pytest.raises(TableError, match="no noise"):
        noise.settled_power(frequency, np.zeros(frequency.shape), "silent")
    falling = 1e-16 / (1 + (frequency / 1e6) ** 2)
    assert noise.settled_power(frequency, falling, "pole") == pytest.approx(1e-16 * 1e6 * math.pi / 2, rel=3e-3)


def test_ngspice_spectrum_of_rc_gives_kt_over_c(rc_run):
    print("integrating ngspice's noise spectrum of 8 kOhm and 1 pF, which must give kT/C")
    frequency, density = noise.spectrum(rc_run / "noise_rc_spectrum.txt")
    rms = math.sqrt(noise.settled_power(frequency, density ** 2, "rc"))
    pole = 1 / (2 * math.pi * 8e3 * 1e-12)
    expected = math.sqrt(KT_300 / 1e-12 * (1 - 2 / math.pi * pole / 1e10))
    assert rms == pytest.approx(expected, rel=2e-3)


def test_preamp_noise_single_pole():
    print("preamp with white input noise and one pole: noise over its bandwidth and its gain")
    frequency = grid(stop=1e10)
    pole = 20e6
    gain = 6 / np.sqrt(1 + (frequency / pole) ** 2)
    rms, low_gain, bandwidth = noise.preamp_noise(frequency, 20e-9 * gain, gain)
    assert low_gain == pytest.approx(6)
    assert bandwidth == pytest.approx(pole * math.pi / 2, rel=5e-3)
    assert rms == pytest.approx(20e-9 * math.sqrt(pole * math.pi / 2), rel=5e-3)


def test_pair_noise_is_its_gate_noise_over_the_preamp_gain():
    print("StrongARM pair: 12 nV/rtHz at its gates, preamp of gain 6 and a 20 MHz pole")
    frequency = grid(stop=1e10)
    pole = 20e6
    pin_gain = 6 / np.sqrt(1 + (frequency / pole) ** 2)
    source_gain = pin_gain / np.sqrt(1 + (frequency / 50e6) ** 2)
    transfer = source_gain * 250e-6 * 1e3
    pair_power = (12e-9 * 250e-6 * 1e3) ** 2 * np.ones(frequency.shape)
    rms = noise.pair_noise(frequency, pair_power, transfer, source_gain, pin_gain)
    assert rms == pytest.approx(12e-9 * math.sqrt(pole * math.pi / 2) / 6, rel=5e-3)


def test_reset_ktc():
    print("kT/C of 1 pF at 27 C")
    assert noise.reset_ktc(1e-12, 27.0) == pytest.approx(64.374e-6, rel=1e-4)
    assert noise.reset_ktc(0.5e-12, -40.0) == pytest.approx(math.sqrt(noise.BOLTZMANN * 233.15 / 0.5e-12))
    with pytest.raises(TableError):
        noise.reset_ktc(0.0, 27.0)


def test_crossing_noise_known_answer():
    print("one crossing: 30 and 40 uV at the input, 100 uV on the gate, steps of 4 and 5 mV a code")
    total, codes = noise.crossing_noise(30.0, 40.0, 0.0, 0.0, 5.0, 5.0)
    assert total == pytest.approx(50.0)
    assert codes == pytest.approx(0.01)

    total, codes = noise.crossing_noise(0.0, 0.0, 0.0, 100.0, 4.0, 5.0)
    assert total == pytest.approx(80.0)
    assert codes == pytest.approx(0.02)

    total, _ = noise.crossing_noise(30.0, 40.0, 120.0, 100.0, 4.0, 5.0)
    assert total == pytest.approx(math.sqrt(30 ** 2 + 40 ** 2 + 120 ** 2 + 80 ** 2))


def test_crossing_noise_rejects_a_falling_step_or_negative_part():
    print("checking that a step that does not rise, or a negative noise, is refused")
    with pytest.raises(ValueError):
        noise.crossing_noise(30.0, 40.0, 0.0, 0.0, -5.0, 5.0)
    with pytest.raises(ValueError):
        noise.crossing_noise(30.0, 40.0, 0.0, 0.0, 5.0, 0.0)
    with pytest.raises(ValueError):
        noise.crossing_noise(-30.0, 40.0, 0.0, 0.0, 5.0, 5.0)


def test_vt_noise_known_answer():
    print("VT = 3 c1 - c2 with 0.01 and 0.02 codes of noise")
    codes, millivolts = noise.vt_noise(0.01, 0.02)
    assert codes == pytest.approx(math.sqrt(0.03 ** 2 + 0.02 ** 2))
    assert millivolts == pytest.approx(codes * 2.34375)

    codes, _ = noise.vt_noise(0.01, 0.02, a=-1, b=3)
    assert codes == pytest.approx(math.sqrt(0.01 ** 2 + 0.06 ** 2))
    with pytest.raises(ValueError):
        noise.vt_noise(float("nan"), 0.02)


def test_combine_uses_each_crossing_with_its_own_parts():
    print("combining parts that differ between the crossings")
    parts = {
        "comparator_noise_lower_uv": 30.0, "comparator_noise_upper_uv": 0.0,
        "tap3_noise_c1_uv": 40.0, "tap3_noise_c2_uv": 60.0,
        "level_noise_lower_uv": 0.0, "level_noise_upper_uv": 80.0,
        "gate_noise_c1_uv": 0.0, "gate_noise_c2_uv": 0.0,
        "tap3_step_c1_mv": 5.0, "tap3_step_c2_mv": 2.5,
        "gate_step_c1_mv": 4.6875, "gate_step_c2_mv": 4.6875,
    }
    result = noise.combine(parts, a=3, b=-1)
    assert result["input_noise_c1_uv"] == pytest.approx(50.0)
    assert result["input_noise_c2_uv"] == pytest.approx(100.0)
    assert result["c1_noise_codes"] == pytest.approx(0.01)
    assert result["c2_noise_codes"] == pytest.approx(0.04)
    assert result["vt_noise_codes"] == pytest.approx(0.05)
    assert result["vt_noise_mv"] == pytest.approx(0.05 * 2.34375)
    del parts["tap3_step_c2_mv"]
    with pytest.raises(KeyError):
        noise.combine(parts)


def test_read_raw_totals_of_ngspice(rc_run):
    print("reading ngspice's integrated noise of 10 kOhm and 40 kOhm on 1 pF")
    names, data = noise.read_raw(rc_run / "noise_rc_totals.raw")
    totals = dict(zip(names, data[0]))
    generators = noise.generator_totals(names, "onoise_total")
    assert sorted(generators) == ["onoise_total_r1", "onoise_total_r2"]
    assert totals["onoise_total_r1"] ** 2 / totals["onoise_total"] ** 2 == pytest.approx(0.8, rel=1e-3)
    assert totals["onoise_total_r2"] ** 2 / totals["onoise_total"] ** 2 == pytest.approx(0.2, rel=1e-3)


def test_read_raw_fails_on_a_missing_or_garbled_file(rc_run, tmp_path):
    print("checking that a missing, garbled or complex raw file fails")
    with pytest.raises(BenchError, match="no such file"):
        noise.read_raw(tmp_path / "missing.raw")

    blob = (rc_run / "noise_rc_totals.raw").read_bytes()
    marker = blob.index(b"Binary:\n") + len(b"Binary:\n")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob[:marker] + np.array([np.nan]).tobytes() + blob[marker + 8:])
    with pytest.raises(BenchError, match="finite"):
        noise.read_raw(garbled)

    complex_plot = tmp_path / "complex.raw"
    complex_plot.write_bytes(blob.replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(BenchError, match="real"):
        noise.read_raw(complex_plot)


def test_generator_totals_leave_out_parts():
    print("picking whole generators from a mixed list of vectors")
    names = [
        "frequency", "onoise_spectrum", "inoise_spectrum",
        "onoise.m.xdut.x4.msky130_fd_pr__pfet_01v8", "onoise.m.xdut.x4.msky130_fd_pr__pfet_01v8.id",
        "onoise.m.xdut.x46.msky130_fd_pr__pfet_01v8", "onoise.m.xdut.x46.msky130_fd_pr__pfet_01v8.1overf",
        "onoise_r.xdut.x1.x0.rbody", "onoise_r.xdut.x1.x0.rbody_thermal", "onoise_r.xdut.x1.x0.rbody_1overf",
        "onoise_rinp", "onoise_rinp_thermal",
    ]
    assert noise.generator_totals(names, "onoise") == [
        "onoise.m.xdut.x4.msky130_fd_pr__pfet_01v8", "onoise.m.xdut.x46.msky130_fd_pr__pfet_01v8",
        "onoise_r.xdut.x1.x0.rbody", "onoise_rinp"]


COMPARATOR = """\
.subckt toltap_comparator vdd vss inp inn strobe out
X2 da inp tail tail sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=1.5
X45 clkb outa clkb vdd sky130_fd_pr__pfet_01v8 ad=0.696 pd=5.38 as=0 ps=0 w=2.4 l=0.6
X46 pb outb sat vdd sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.6
X53 sat outa pa vdd
+ sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.6
.ends toltap_comparator
"""


def test_pair_devices_from_the_extracted_comparator():
    print("finding the StrongARM pair by its gates and source")
    assert sorted(noise.pair_devices(COMPARATOR)) == ["x46", "x53"]
    with pytest.raises(TableError, match="outb"):
        noise.pair_devices(COMPARATOR.replace("X46 pb outb sat", "X46 pb outb tail"))
    with pytest.raises(TableError, match="no subcircuit"):
        noise.pair_devices(COMPARATOR.replace("toltap_comparator", "other"))


def test_segment_check(tmp_path):
    print("checking the string segment's noise against 4kTR, and a silent segment")
    density = math.sqrt(4 * noise.BOLTZMANN * 300.15 * 257.0)
    (tmp_path / "noise_segment.txt").write_text(f"segment_ohm = 257\nsegment_density = {density:.9e}\n")
    assert noise.segment_check(tmp_path, 27.0)["segment_noise_ratio"] == pytest.approx(1.0, rel=1e-6)

    (tmp_path / "noise_segment.txt").write_text("segment_ohm = 257\nsegment_density = 0\n")
    with pytest.raises(TableError, match="4kTR"):
        noise.segment_check(tmp_path, 27.0)

    (tmp_path / "noise_segment.txt").write_text("segment_ohm = 257\n")
    with pytest.raises(TableError, match="segment_density"):
        noise.segment_check(tmp_path, 27.0)


def test_printed_figures_need_a_finished_run(tmp_path):
    print("reading a run's printed figures, and refusing a log cut short")
    log = tmp_path / "command.log"
    log.write_text(noise.ESTIMATE_NOTE + "\nc1_noise_codes = 0.02\nvt_noise_mv = 0.15\n")
    assert noise.read_printed(log)["vt_noise_mv"] == pytest.approx(0.15)
    log.write_text(noise.ESTIMATE_NOTE + "\nc1_noise_codes = 0.02\n")
    with pytest.raises(TableError, match="did not finish"):
        noise.read_printed(log)
    log.write_text("vt_noise_mv = nan-ish\n")
    with pytest.raises(TableError):
        noise.read_printed(log)


def test_recombine_with_another_map(tmp_path):
    print("recombining a parts file under VT = 2 c1 + c2")
    parts = {
        "comparator_noise_lower_uv": 30.0, "comparator_noise_upper_uv": 30.0,
        "tap3_noise_c1_uv": 40.0, "tap3_noise_c2_uv": 40.0,
        "level_noise_lower_uv": 0.0, "level_noise_upper_uv": 0.0,
        "gate_noise_c1_uv": 0.0, "gate_noise_c2_uv": 0.0,
        "tap3_step_c1_mv": 5.0, "tap3_step_c2_mv": 5.0,
        "gate_step_c1_mv": 4.6875, "gate_step_c2_mv": 4.6875, "vref_v": 1.2,
    }
    noise.write_parts(tmp_path / "noise_parts.txt", parts)
    result = noise.recombine(tmp_path / "noise_parts.txt", 2.0, 1.0)
    assert result["vt_noise_codes"] == pytest.approx(math.sqrt(0.02 ** 2 + 0.01 ** 2))
    (tmp_path / "noise_parts.txt").write_text("tap3_noise_c1_uv = 40\n")
    with pytest.raises(TableError):
        noise.recombine(tmp_path / "noise_parts.txt", 2.0, 1.0)


def test_single_pole_noise_of_rc_gives_kt_over_c(rc_run):
    print("gate-style integration of ngspice's 8 kOhm and 1 pF spectrum: 4kTR, its pole and kT/C")
    names, data = noise.read_raw(rc_run / "noise_rc_spectra.raw")
    frequency = noise.raw_column(names, data, "frequency")
    power = noise.raw_column(names, data, "onoise_spectrum") ** 2
    low, corner, rms = noise.single_pole_noise(frequency, power)
    assert low == pytest.approx(4 * KT_300 * 8e3, rel=1e-3)
    assert corner == pytest.approx(1 / (2 * math.pi * 8e3 * 1e-12), rel=5e-3)
    assert rms == pytest.approx(math.sqrt(KT_300 / 1e-12), rel=5e-3)


def test_single_pole_noise_needs_a_flat_start():
    print("checking that a 1/f start or a spectrum that never falls is refused")
    frequency = grid()
    with pytest.raises(TableError, match="flat"):
        noise.single_pole_noise(frequency, 1e-16 * (1 + 1e5 / frequency) / (1 + (frequency / 1e7) ** 2))
    with pytest.raises(TableError, match="half"):
        noise.single_pole_noise(frequency, np.full(frequency.shape, 1e-16))


def test_group_spectra_of_a_binary_raw(rc_run, monkeypatch):
    print("grouping ngspice's binary spectra of 10 kOhm and 40 kOhm on 1 pF")
    monkeypatch.setattr(noise, "GROUPS", {"first": ("_r1",), "second": ("_r2",)})
    frequency, total, powers = noise.group_spectra(rc_run / "noise_rc_spectra.raw", ("first", "second"), "rc")
    assert len(frequency) == 141
    assert noise.integrate(frequency, powers["first"]) / noise.integrate(frequency, total) == pytest.approx(0.8, rel=1e-3)
    assert noise.integrate(frequency, powers["second"]) / noise.integrate(frequency, total) == pytest.approx(0.2, rel=1e-3)


def test_binary_raw_cut_short_fails(rc_run, tmp_path):
    print("checking that a binary raw file cut short fails")
    cut = tmp_path / "cut.raw"
    cut.write_bytes((rc_run / "noise_rc_spectra.raw").read_bytes()[:-8])
    with pytest.raises(BenchError, match="bytes"):
        noise.read_raw(cut)
