"""Sequencer RTL against its Python copy"""

import subprocess
from pathlib import Path

import numpy as np
import pytest

from vernotch import calibration, loop

ROOT = Path(__file__).resolve().parents[1]
WINDOW = 16


def replay(tmp_path, rows):
    binary = tmp_path / "replay.vvp"
    stimulus = tmp_path / "stimulus.txt"
    response = tmp_path / "response.txt"
    stimulus.write_text("".join(f"{reset} {calibrating} {therm:04x}\n" for reset, calibrating, therm in rows))
    subprocess.run(["iverilog", "-g2012", f"-Psequencer_replay.WINDOW={WINDOW}", "-o", str(binary),
                    str(ROOT / "rtl/sequencer.sv"), str(ROOT / "tests/sequencer_replay.sv")], check=True)
    subprocess.run(["vvp", "-n", str(binary), f"+stimulus={stimulus}", f"+response={response}"],
                   check=True, capture_output=True)
    lines = response.read_text().split()
    return [lines[k:k + 9] for k in range(0, len(lines), 9)]


def flip(bits):
    return bits.translate(str.maketrans("01", "10"))


def thermometer(code):
    return (1 << code) - 1


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    generator = np.random.default_rng(7)
    cycles = 3 * (WINDOW + 3) + 12
    codes = generator.integers(0, 16, cycles)
    calibrating = np.r_[np.zeros(6, int), np.ones(cycles - 6, int)]
    calibrating[40:43] = 0
    resets = np.r_[np.zeros(2, int), np.ones(cycles - 2, int)]
    rows = replay(tmp_path_factory.mktemp("replay"), list(zip(resets, calibrating, map(thermometer, codes))))
    return codes, calibrating, resets, rows


def test_ring_mapping_and_chop(run):
    codes, calibrating, resets, rows = run
    print(f"replayed {len(rows)} cycles")
    sequencer = loop.Sequencer(WINDOW)
    for cycle, (code, calibrating_now, reset) in enumerate(zip(codes, calibrating, resets)):
        up, down, chop, unit = rows[cycle][0], rows[cycle][1], int(rows[cycle][2]), int(rows[cycle][3])
        states = loop.element_states(code, sequencer.unit, sequencer.chop) if reset else np.zeros(18, int)
        expected_up = "".join("1" if states[e] > 0 else "0" for e in reversed(range(18)))
        expected_down = "".join("1" if states[e] < 0 else "0" for e in reversed(range(18)))
        assert (unit, chop) == (sequencer.unit, sequencer.chop), f"cycle {cycle}"
        assert (up, down) == (expected_up, expected_down), f"cycle {cycle}"
        assert (rows[cycle][7], rows[cycle][8]) == (flip(expected_up), flip(expected_down)), f"cycle {cycle}"
        if reset:
            sequencer.clock(code, calibrating_now)


def test_table_entries(run):
    codes, calibrating, resets, rows = run
    sequencer = loop.Sequencer(WINDOW)
    expected = {}
    for cycle, (code, calibrating_now, reset) in enumerate(zip(codes, calibrating, resets)):
        if reset and (entry := sequencer.clock(code, calibrating_now)):
            expected[cycle + 1] = entry
    written = {cycle: (int(row[6]), int(row[4], 16)) for cycle, row in enumerate(rows) if row[5] == "1"}
    print(f"table writes: {written}")
    assert len(expected) >= 2
    assert written == {cycle: (unit, calibration.table_word(total, WINDOW)) for cycle, (unit, total) in expected.items()}


def test_table_index_names_the_entry_while_valid(run):
    """The entry number comes with the word, and the unit under test has not yet moved on."""
    codes, calibrating, resets, rows = run
    valid = [row for row in rows if row[5] == "1"]
    assert len(valid) >= 2
    assert [int(row[6]) for row in valid] == [int(row[3]) for row in valid]
    assert [int(row[6]) for row in valid] == list(range(len(valid)))
