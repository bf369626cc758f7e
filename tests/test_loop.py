"""Ideal loop of the architecture"""

import numpy as np
import pytest

from vernotch import loop, spectrum


def test_noise_transfer_is_the_notch_loop():
    """NTF = (z-1)^2 (z+1) / z^3, so its impulse response is 1, -1, -1, 1 and then nothing."""
    response = loop.noise_transfer(12)
    print(f"NTF impulse response {response}")
    assert response == pytest.approx([1, -1, -1, 1] + [0] * 8, abs=1e-12)


def test_dac_step_reaches_the_code_one_cycle_later():
    """A DAC error applied in cycle m moves the code first in cycle m + 1 (design review DR1, DR2)."""
    cycles = 40
    zero = np.zeros(cycles)
    base = loop.simulate(zero + 0.01, zero + 0.01, 0.01)[0]
    errors = np.zeros(loop.ELEMENTS)
    errors[17] = 5.0
    disturbed = loop.simulate(zero + 0.01, zero + 0.01, 0.01, errors)[0]
    first = int(np.flatnonzero(base != disturbed)[0])
    print(f"codes part at cycle {first}")
    assert first == 1


def test_ideal_sndr_at_both_rates():
    for osr, bin_number, floor in ((32, 11, 78.0), (16, 5, 62.0)):
        summation, integrator, start = loop.tone(4096, 0.7071, bin_number, 4096)
        codes = loop.simulate(summation, integrator, start)[0]
        measured = spectrum.sndr(2 * codes - 15, bin_number, osr, 4096)
        print(f"ideal loop, OSR {osr}: {measured:.2f} dB")
        assert measured > floor


def test_no_overload_at_085_full_scale():
    summation, integrator, start = loop.tone(4096, 0.85, 11, 4096)
    codes, units, chops, states, dumps = loop.simulate(summation, integrator, start)
    w = np.array([loop.summation(held, state) for held, state in zip(summation, states)])
    print(f"largest states {np.abs(states).max(axis=0)} and |w| {np.abs(w).max():.3f} of full scale")
    assert np.abs(states).max() < 0.5
    # the quantisation error stays within half an LSB while |w| < 16/15
    assert np.abs(w).max() < 16 / 15


def test_ring_leaves_one_position_parked():
    for unit in range(17):
        for code in range(16):
            states = loop.element_states(code, unit, code % 2)
            assert np.count_nonzero(states == 0) == 1
            assert states[unit] == -states[17]
            assert np.sum(states[:17]) - states[unit] == 2 * code - 15
