import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tools import model, model_bench, spice_runs

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("toltap_atten", "toltap_dac", "toltap_mux", "toltap_comparator")
PARAMS = ROOT / "tests/cases/model_params_tt.txt"
WELL_LINE = "Cwell_m4 tap3 vdd 186f"
WELL_F = 186e-15
C1 = 109


def header(path):
    """Typical-corner header in the form that signoff writes."""
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"{library} is missing, PDK_ROOT must point at the kit"
    path.write_text(f".lib {library} tt\n.temp 27\n.param vdd=1.8\n.param vref=1.2\n")


def fitted_capacitance(folder, top):
    """C fitted on the charging run of one top level, the other parameters held."""
    folder.mkdir()
    header(folder / "header.spice")
    (folder / "cells.spice").write_text(
        "\n".join((ROOT / "spice" / f"{block}.spice").read_text() for block in BLOCKS))
    spice_runs.write_kit_cells(folder / "kit_cells.spice")
    (folder / "toltap.spice").write_text(top)
    slots = model_bench.sequence(C1)
    spice_runs.write_sequence(folder / "sequence.spice", slots, 1.8)
    includes = [folder / name for name in ("header.spice", "cells.spice", "kit_cells.spice", "toltap.spice")]
    spice_runs.write_deck(ROOT / "benches/model_charging.sp", folder / "charging.sp", includes)
    spice_runs.run_spice(folder / "charging.sp", folder)
    params = model.read_params(PARAMS)
    trials = model_bench.charging_trials(folder, slots, C1)
    return model.fit_tap_charging(trials, params)["tap_capacitance"]


def test_removing_the_m4_well_lowers_the_fitted_capacitance(tmp_path):
    print("running the charging transient at tt on the schematic, with and without Cwell_m4")
    assert shutil.which("ngspice"), "ngspice is not installed"
    top = (ROOT / "spice/toltap.spice").read_text()
    assert top.count(WELL_LINE) == 1
    without = top.replace(WELL_LINE, "")

    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(fitted_capacitance, tmp_path / name, text)
                for name, text in (("with", top), ("without", without))]
        with_well, without_well = [run.result() for run in runs]

    drop = with_well - without_well
    print(f"fitted C {with_well * 1e15:.1f} fF with the well, {without_well * 1e15:.1f} fF without")
    assert drop == pytest.approx(WELL_F, rel=0.25)
