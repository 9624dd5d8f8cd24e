import re
from pathlib import Path

import numpy as np
import pytest

from tools import size_attenuator as sizing

ROOT = Path(__file__).resolve().parent.parent

# Drawn sizes in um and level-1 factors, from Table 1 of "A Linear Monolithic Active
# Attenuator with Multiple Output Taps" (Section III); device 7 is the saturated one
TABLE_WIDTHS = (60, 17, 17, 17, 30, 20, 19)
TABLE_LENGTHS = (60, 15, 13, 11, 16, 8, 8)
TABLE_ETAS = (0.1179, 0.2334, 0.3490, 0.4651, 0.5867, 0.7043)

# Channel shortening taken for the comparison, in um in all
LENGTH_REDUCTION = 0.56


def test_table_factors_within_one_percent():
    print(f"reproducing the level-1 factors with a length reduction of {LENGTH_REDUCTION} um")
    etas = sizing.etas_from_betas(sizing.ratios(TABLE_WIDTHS, TABLE_LENGTHS, LENGTH_REDUCTION))
    errors = (etas / np.array(TABLE_ETAS) - 1) * 100
    print("errors in %:", " ".join(f"{error:+.2f}" for error in errors))
    assert np.all(np.abs(errors) < 1.0)


def test_drawn_lengths_miss_by_up_to_three_percent():
    etas = sizing.etas_from_betas(sizing.ratios(TABLE_WIDTHS, TABLE_LENGTHS))
    errors = (etas / np.array(TABLE_ETAS) - 1) * 100
    print("errors with drawn lengths in %:", " ".join(f"{error:+.2f}" for error in errors))
    assert np.max(np.abs(errors)) == pytest.approx(3.25, abs=0.1)
    assert np.argmax(np.abs(errors)) == 0


def test_reduction_range_that_reproduces_the_table():
    print("finding the length reductions that keep every factor within 1%")
    good = []
    for reduction in np.arange(0.0, 1.0, 0.01):
        etas = sizing.etas_from_betas(sizing.ratios(TABLE_WIDTHS, TABLE_LENGTHS, reduction))
        if np.all(np.abs(etas / np.array(TABLE_ETAS) - 1) < 0.01):
            good.append(reduction)
    print(f"from {good[0]:.2f} to {good[-1]:.2f} um")
    assert good[0] == pytest.approx(0.40, abs=0.015)
    assert good[-1] == pytest.approx(0.72, abs=0.015)


def test_equation_16_inverts_equations_12_and_13():
    print("sizing for known factors and reading them back")
    targets = (0.2, 0.45, 0.7)
    betas = sizing.betas_from_etas(targets, 10.0)
    etas = sizing.etas_from_betas(list(betas) + [10.0])
    assert etas == pytest.approx(targets, abs=1e-12)


def test_top_factor_of_a_single_stage():
    print("one triode device under a top device four times wider")
    # 1 - 1/sqrt(1 + 4) for a top device of four times the ratio
    assert sizing.etas_from_betas([1.0, 4.0])[0] == pytest.approx(1 - 1 / np.sqrt(5), abs=1e-12)
    assert sizing.etas_from_betas([4.0, 1.0])[0] == pytest.approx(1 - 1 / np.sqrt(1.25), abs=1e-12)


def test_starting_counts():
    print("even unit counts for the typical-corner targets")
    assert sizing.unit_counts(sizing.TARGET_ETAS, 24) == (4, 6, 10, 24)


@pytest.mark.parametrize("etas", [(0.48, 0.24, 0.7), (0.24, 0.48, 1.2), (0.0, 0.5), (), (0.2, np.nan)])
def test_bad_targets_fail(etas):
    with pytest.raises(sizing.SizingError):
        sizing.betas_from_etas(etas, 24)


def test_odd_top_count_fails():
    with pytest.raises(sizing.SizingError):
        sizing.unit_counts(sizing.TARGET_ETAS, 25)


@pytest.mark.parametrize("width, length", [(0.5, 2.0), (0.55, 3.0), (1.0, 3.0), (0.5, 4.0), (0.5, 0.5),
                                           (0.3, 3.0), (0.5, 30.0), (0.5, 2.003)])
def test_bin_edges_refused(width, length):
    print(f"W={width} L={length} must be refused")
    with pytest.raises(sizing.SizingError):
        sizing.check_bins(width, length)


@pytest.mark.parametrize("width, length", [(0.5, 3.0), (0.5, 2.5), (6.0, 0.45), (2.0, 6.0)])
def test_sizes_inside_bins_pass(width, length):
    sizing.check_bins(width, length)


def test_netlist_refuses_odd_counts():
    with pytest.raises(sizing.SizingError):
        sizing.netlist(counts=(4, 6, 10, 25))


def test_committed_netlist_is_current():
    print("comparing spice/toltap_atten.spice with the script's output")
    assert (ROOT / "spice" / "toltap_atten.spice").read_text() == sizing.netlist()


def test_netlist_units():
    print("counting units, sizes and body ties in the netlist")
    text = sizing.netlist()
    units = re.findall(r"^XM(\d)_\d+ (\S+) gate (\S+) (\S+) sky130_fd_pr__nfet_01v8 W=(\S+) L=(\S+)", text, re.M)
    counts = [sum(1 for unit in units if unit[0] == str(k)) for k in (1, 2, 3, 4)]
    assert tuple(counts) == sizing.UNIT_COUNTS
    assert all(source == body for _, _, source, body, _, _ in units)
    assert {(float(w), float(l)) for *_, w, l in units} == {(sizing.UNIT_WIDTH, sizing.UNIT_LENGTH)}
    assert " m=" not in text
    for line in text.splitlines():
        if line.startswith("X"):
            assert all(f" {key}=" in line for key in ("ad", "as", "pd", "ps"))


@pytest.mark.parametrize("deck, name", [("linearity.sp", "Xunit"), ("conversion.sp", "XMunit"),
                                        ("model_unit.sp", "Xtriode")])
def test_bench_unit_matches_netlist(deck, name):
    print(f"the unit device of {deck} must be the attenuator's unit")
    bench = (ROOT / "benches" / deck).read_text()
    match = re.search(rf"^{name} .* W=(\S+) L=(\S+) .*ad=(\S+) as=(\S+) pd=(\S+) ps=(\S+)", bench, re.M)
    assert match
    assert (float(match.group(1)), float(match.group(2))) == (sizing.UNIT_WIDTH, sizing.UNIT_LENGTH)
