import re

import pytest

from tools import settling_deck
from tools.spice_runs import SLOT_S

LOW = 149


def pwl_points(deck, name):
    line = next(line for line in deck.splitlines() if line.startswith(name + " "))
    text = re.search(r"pwl\((.*)\)", line).group(1)
    fields = text.replace("{vdd*", "").replace("}", "").split()
    return [(float(fields[index]), int(fields[index + 1])) for index in range(0, len(fields), 2)]


def edges(points, to_level):
    """Start times of the ramps that reach the given level."""
    return [start for (_, level), (start, before) in zip(points[1:], points[:-1])
            if level == to_level and before != to_level]


def test_low_code_known_answers():
    print("VT 0.5455 V starts the window at code 149, VT 0.484 V at code 136")
    assert settling_deck.low_code(0.5455, 1.2) == 149
    assert settling_deck.low_code(0.4844, 1.2) == 136
    print("a window end exactly on a code level takes that code")
    assert settling_deck.low_code(150 * 1.2 / 256 - 0.15, 1.2) == 150


def test_low_code_outside_string_fails():
    print("a threshold that puts the window's low end past the string must fail")
    with pytest.raises(ValueError):
        settling_deck.low_code(1.2, 1.2)
    with pytest.raises(ValueError):
        settling_deck.low_code(-0.2, 1.2)


def test_low_end_steps_from_both_ends():
    print("the cases step to the low end and the code above it from 0 and from 255")
    codes = settling_deck.case_codes(LOW)
    steps = set(zip(codes[:-1], codes[1:]))
    for end in (LOW, LOW + 1):
        assert (0, end) in steps and (255, end) in steps
    assert LOW - 1 in settling_deck.final_codes(LOW)
    assert set(codes) <= set(settling_deck.final_codes(LOW))


def test_sequence_follows_the_logic():
    print("reset rises with each step and falls 50 ns later, strobe rises at 250 ns")
    deck = settling_deck.render(LOW, ["header.spice"])
    reset = pwl_points(deck, "Vtap_rst")
    strobe = pwl_points(deck, "Vstrobe")
    count = len(settling_deck.case_codes(LOW))
    steps = [index * SLOT_S for index in range(1, count + 1)]
    assert [round(time, 12) for time in edges(reset, 1)] == [round(step, 12) for step in steps]
    assert [round(time, 12) for time in edges(strobe, 1)] == [round(step + 250e-9, 12) for step in steps]
    falls = edges(reset, 0)
    assert [round(time - step, 12) for time, step in zip(falls, steps)] == [round(50e-9, 12)] * len(steps)


def test_code_bits_follow_case_list():
    print("the code bits spell each case's code after its step")
    deck = settling_deck.render(LOW, ["header.spice"])
    waves = [pwl_points(deck, f"Vcode{bit}") for bit in range(8)]
    for index, code in enumerate(settling_deck.case_codes(LOW), start=1):
        probe = index * SLOT_S + 100e-9
        value = 0
        for bit, points in enumerate(waves):
            level = [level for time, level in points if time <= probe][-1]
            value |= level << bit
        assert value == code


def test_includes_and_finals_in_deck():
    print("the deck includes the corner's files and takes an operating point at every final code")
    deck = settling_deck.render(LOW, ["a.spice", "b.spice"])
    assert ".include a.spice\n.include b.spice" in deck
    finals = re.findall(r'^echo "(\d+) \$&v\(gate\)', deck, re.M)
    assert [int(code) for code in finals] == settling_deck.final_codes(LOW)
    assert "set num_threads=1" in deck
