"""Decks, runs and raw files of the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ("buf_1", "buf_2", "buf_4", "inv_1")
KIT_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Sequencer timing of one bit
PERIOD_S = 100e-9
SLOT_S = 3 * PERIOD_S
RELEASE_S = 50e-9
STROBE_S = 250e-9
EDGE_S = 1e-9
SAMPLE_BEFORE_STROBE_S = 0.5e-9

# Start a charging run as the conversion leaves the core before reset is let go, with the tap
# released at full scale and then at code 0.
PREAMBLE = (255, 0)
GATE_SLOT = len(PREAMBLE)

COMPARATOR_LINE = "Xcomparator vdd vss tap3 level strobe out toltap_comparator"
PROBED_LINE = "Xcomparator vdd vss tap3_probe level strobe out toltap_comparator\nVprobe tap3_probe tap3 pwl(0 0 1n 0)"

# Wall time of one single-threaded run
SPICE_LIMIT_S = 1800


class BenchError(RuntimeError):
    pass


def progress(text, bench="model"):
    print(f"{bench}: {text}", file=sys.stderr, flush=True)


def print_figures(result):
    """Print a bench's figures as signoff reads them, and return the exit code of success."""
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def environment():
    """The run folder, the corner's include files and its settings, from signoff's environment."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VREF",
             "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    try:
        numbers = {name: float(os.environ[name]) for name in names[3:]}
    except ValueError as error:
        raise BenchError(f"corner setting is not a number: {error}") from None
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]),
        "header": Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        "vdd": numbers["SIGNOFF_VDD"],
        "vref": numbers["SIGNOFF_VREF"],
        "temperature": numbers["SIGNOFF_TEMP"],
    }


def write_kit_cells(path):
    """Copy the kit cells that the top level uses into the run folder."""
    library = Path(os.environ.get("PDK_ROOT", "")) / KIT_LIBRARY
    if not library.is_file():
        raise BenchError(f"{library}: no such file, PDK_ROOT must point at the kit")
    text = library.read_text()
    cells = []
    for name in KIT_CELLS:
        match = re.search(rf"^\.subckt sky130_fd_sc_hd__{name} .*?^\.ends\b.*?$", text, re.S | re.M)
        if not match:
            raise BenchError(f"{library}: no cell sky130_fd_sc_hd__{name}")
        cells.append(match.group(0))
    path.write_text("\n".join(cells) + "\n")


def corner_includes(corner):
    """Includes of a block-level deck, and of a deck of the whole sensor."""
    kit = corner["folder"] / "kit_cells.spice"
    write_kit_cells(kit)
    includes = [corner["header"], corner["netlist"], kit]
    return includes, includes + [ROOT / "spice/toltap.spice"]


def write_deck(source, target, includes, replace=None):
    """Copy a bench deck with the corner's includes after its title line."""
    lines = Path(source).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise BenchError(f"{source}: no title line")
    body = "\n".join(lines[1:])
    for old, new in (replace or {}).items():
        if old not in body:
            raise BenchError(f"{source}: {old} not found")
        body = body.replace(old, new)
    body = body.replace("$ROOT", str(ROOT))
    head = [lines[0]] + [f".include {path}" for path in includes]
    Path(target).write_text("\n".join(head) + "\n" + body + "\n")


def run_spice(deck, folder, bench="model"):
    """Run one deck single-threaded and fail on any error it reports."""
    log = deck.with_suffix(".log")
    progress(f"running {deck.name}", bench)
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=SPICE_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran past {SPICE_LIMIT_S} s") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*error|fatal|aborted|simulation interrupted|unable to open", text,
                                           re.I | re.M):
        raise BenchError(f"{deck.name} failed, see {log}")
    return text


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.9g}" for time, value in points) + ")"


def read_raw(path):
    """Names and values of an ngspice binary raw file of one real analysis."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path}: not a binary raw file")
    head = blob[:marker].decode(errors="replace")
    if not re.search(r"^Flags: real", head, re.M):
        raise BenchError(f"{path}: not a real analysis")
    counts = [re.search(rf"^No\. {word}: (\d+)", head, re.M) for word in ("Variables", "Points")]
    if not all(counts):
        raise BenchError(f"{path}: no variable or point count")
    variables, points = (int(count.group(1)) for count in counts)
    names = re.findall(r"^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", head.partition("\nVariables:\n")[2], re.M)
    if len(names) != variables:
        raise BenchError(f"{path}: {len(names)} names for {variables} variables")
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * variables * points:
        raise BenchError(f"{path}: {len(data)} bytes for {points} points of {variables} variables")
    values = np.frombuffer(data, dtype="<f8").reshape(points, variables)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"{path}: values that are not finite")
    return [name.lower() for name in names], values


def operating_point(path):
    """Node voltages of a raw file holding one operating point, each named v(node)."""
    names, values = read_raw(path)
    if len(values) != 1:
        raise BenchError(f"{path}: {len(values)} points, expected one operating point")
    return {name if name.startswith(("v(", "i(")) else f"v({name})": float(value)
            for name, value in zip(names, values[0])}


def write_sequence(path, slots, vdd):
    """Sources of code, tap reset and strobe for a charging run, the tap released and the
    strobe low through the preamble."""
    lines = ["* written by the model bench"]
    for bit in range(8):
        points = [(0.0, vdd * (slots[0] >> bit & 1))]
        for slot, code in enumerate(slots[1:], start=1):
            start = slot * SLOT_S
            points += [(start, points[-1][1]), (start + EDGE_S, vdd * (code >> bit & 1))]
        lines.append(f"Vcode{bit} code{bit} 0 {pwl(points)}")
    reset = [(0.0, 0.0)]
    strobe = [(0.0, 0.0)]
    for slot in range(len(PREAMBLE), len(slots)):
        start = slot * SLOT_S
        reset += [(start, reset[-1][1]), (start + EDGE_S, vdd), (start + RELEASE_S, vdd),
                  (start + RELEASE_S + EDGE_S, 0.0)]
        strobe += [(start + STROBE_S, 0.0), (start + STROBE_S + EDGE_S, vdd),
                   (start + SLOT_S, vdd), (start + SLOT_S + EDGE_S, 0.0)]
    lines.append(f"Vtap_rst tap_rst 0 {pwl(reset)}")
    lines.append(f"Vstrobe strobe 0 {pwl(strobe)}")
    path.write_text("\n".join(lines) + "\n")


def write_probe_top(path):
    """Copy of the top level with a source in front of the comparator's tap input."""
    text = (ROOT / "spice/toltap.spice").read_text()
    if text.count(COMPARATOR_LINE) != 1:
        raise BenchError(f"top level has no single line {COMPARATOR_LINE!r}")
    path.write_text(text.replace(COMPARATOR_LINE, PROBED_LINE))
