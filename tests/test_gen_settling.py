import re
import subprocess
import sys
from pathlib import Path

from tools import gen_settling

ROOT = Path(__file__).resolve().parent.parent


def pwl_points(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    text = re.search(r"pwl\((.*)\)", line).group(1)
    fields = text.replace("{vdd*", "").replace("}", "").split()
    return [(float(fields[index]), int(fields[index + 1])) for index in range(0, len(fields), 2)]


def edges(points, to_level):
    """Start times of the ramps that reach the given level."""
    return [start for (_, level), (start, before) in zip(points[1:], points[:-1])
            if level == to_level and before != to_level]


def test_committed_deck_is_current():
    print("checking benches/settling.sp against its generator")
    subprocess.run([sys.executable, str(ROOT / "tools/gen_settling.py"), "--check",
                    "--output", str(ROOT / "benches/settling.sp")], check=True)


def test_sequence_follows_the_logic():
    print("reset rises with each step and falls 50 ns later, strobe rises at 250 ns")
    deck = gen_settling.render()
    period = gen_settling.PERIOD
    reset = pwl_points(deck, "Vtap_rst")
    strobe = pwl_points(deck, "Vstrobe")
    steps = [index * period for index in range(1, len(gen_settling.CODES) + 1)]
    assert [round(time, 12) for time in edges(reset, 1)] == [round(step, 12) for step in steps]
    assert [round(time, 12) for time in edges(strobe, 1)] == [round(step + 250e-9, 12) for step in steps]
    falls = edges(reset, 0)
    assert [round(time - step, 12) for time, step in zip(falls, steps)] == [round(50e-9, 12)] * len(steps)


def test_code_bits_follow_case_list():
    print("the code bits spell each case's code after its step")
    deck = gen_settling.render()
    waves = [pwl_points(deck, f"Vcode{bit}") for bit in range(8)]
    for index, code in enumerate(gen_settling.CODES, start=1):
        probe = index * gen_settling.PERIOD + 100e-9
        value = 0
        for bit, points in enumerate(waves):
            level = [level for time, level in points if time <= probe][-1]
            value |= level << bit
        assert value == code
