"""Demodulator, weighting and correction against known answers"""

import numpy as np
import pytest

from vernotch import calibration, loop

WINDOW = 256


def ideal_run(error, phase=np.pi / 2, cycles=300, window=WINDOW, tone_bin=3):
    summation, integrator, start = loop.tone(cycles, 0.7071, tone_bin, 256, phase)
    errors = np.zeros(loop.ELEMENTS)
    errors[0] = error
    calibrating = np.arange(cycles) >= 15
    return loop.simulate(summation, integrator, start, errors, calibrating, window)


def paired(codes, chops, first=17, window=WINDOW):
    part = slice(first - 1, first + window)
    return codes[part], chops[part]


def test_triangular_weight_scale():
    """The taper's sum is (N/2)(N/2 + 1), and a constant chopped level comes back exactly."""
    assert loop.window_sum(WINDOW) == 128 * 129
    weights = [loop.window_weight(n, WINDOW) for n in range(WINDOW)]
    assert weights[:3] == [1, 2, 3] and weights[-3:] == [3, 2, 1] and max(weights) == 128
    assert sum(weights) == loop.window_sum(WINDOW)
    chops = np.arange(WINDOW + 1) % 2
    # a code half an LSB above mid-scale whenever the delayed chop is 1 is an error of 1 LSB
    codes = np.where(np.r_[0, chops[:-1]] == 1, 8, 7)
    estimate = calibration.demodulate(codes, chops, WINDOW)
    print(f"chopped half-LSB pattern demodulates to {estimate:.6f} LSB")
    assert estimate == pytest.approx(1.0, abs=1e-12)


def test_planted_error_recovered_in_ideal_loop():
    codes, units, chops, states, dumps = ideal_run(0.1)
    estimate = calibration.demodulate(*paired(codes, chops), WINDOW)
    print(f"10% unit error estimated as {estimate:.4f} LSB; sequencer dump {dumps[0]}")
    assert estimate == pytest.approx(0.1, rel=0.05)
    assert dumps[0][2] / loop.window_sum(WINDOW) == pytest.approx(estimate, abs=1e-12)


def test_swapped_sign_is_rejected():
    """A sequencer whose demodulator has its sign swapped writes -e; the check must refuse it."""
    codes, units, chops, states, dumps = ideal_run(0.1)
    swapped = -calibration.table_lsb(calibration.table_word(dumps[0][2], WINDOW))
    with pytest.raises(calibration.CalibrationError):
        calibration.check_entry(swapped, *paired(codes, chops), WINDOW)


def test_undelayed_chop_is_rejected():
    """Using the chop bit without the loop's delay gives an entry of the wrong sign."""
    codes, units, chops, states, dumps = ideal_run(0.1)
    part = slice(17, 17 + WINDOW)
    wrong = calibration.demodulate(codes[part], chops[part], WINDOW, delay=0)
    right = calibration.demodulate(*paired(codes, chops), WINDOW)
    print(f"undelayed {wrong:+.4f} LSB against delayed {right:+.4f} LSB")
    assert wrong < 0 < right
    with pytest.raises(calibration.CalibrationError):
        calibration.check_entry(wrong, *paired(codes, chops), WINDOW)


def test_factor_of_two_is_rejected():
    codes, units, chops, states, dumps = ideal_run(0.1)
    entry = calibration.table_lsb(calibration.table_word(dumps[0][2], WINDOW))
    calibration.check_entry(entry, *paired(codes, chops), WINDOW)
    with pytest.raises(calibration.CalibrationError):
        calibration.check_entry(2 * entry, *paired(codes, chops), WINDOW)


def test_scatter_over_input_phase():
    """The taper keeps the 256-cycle estimate within a few percent whatever the tone's phase."""
    ratios = []
    for phase in np.linspace(0, 2 * np.pi, 12, endpoint=False):
        codes, units, chops, states, dumps = ideal_run(0.1, phase)
        ratios.append(calibration.demodulate(*paired(codes, chops), WINDOW) / 0.1)
    print(f"estimate over true error: {np.round(ratios, 3)}")
    assert 0.9 < min(ratios) and max(ratios) < 1.1


def test_tone_leakage_without_error():
    codes, units, chops, states, dumps = ideal_run(0.0)
    leak = calibration.demodulate(*paired(codes, chops), WINDOW)
    print(f"tone leakage with no error: {leak:+.5f} LSB")
    assert abs(leak) < 0.01


def test_truncated_stream_is_refused():
    codes, units, chops, states, dumps = ideal_run(0.1)
    short_codes, short_chops = paired(codes, chops)
    with pytest.raises(calibration.CalibrationError):
        calibration.demodulate(short_codes[:-10], short_chops[:-10], WINDOW)


def test_out_of_range_codes_are_refused():
    codes, units, chops, states, dumps = ideal_run(0.1)
    bad_codes, bad_chops = paired(codes, chops)
    bad_codes = bad_codes.copy()
    bad_codes[5] = 16
    with pytest.raises(calibration.CalibrationError):
        calibration.demodulate(bad_codes, bad_chops, WINDOW)


@pytest.mark.parametrize("word, value", [(0x01999, 0.09999), (0xFE667, -0.09999), (0x10000, 1.0), (0xF0000, -1.0)])
def test_table_word_format(word, value):
    assert calibration.table_lsb(word) == pytest.approx(value, abs=1e-4)


def test_table_word_round_trip_both_signs():
    for total in (1651, -1651, 16512, -16512):
        assert calibration.table_lsb(calibration.table_word(total, WINDOW)) == pytest.approx(total / 16512, abs=2e-5)


def test_wide_table_word_is_refused():
    with pytest.raises(calibration.CalibrationError):
        calibration.table_lsb(1 << 20)


def test_correction_uses_actual_weights():
    """With every element 1% large the corrected code of t = 15 is 1% above 7.5 LSB, chop pair aside."""
    table = np.full(17, 0.01)
    corrected = calibration.correct([15, 0], [0, 0], [1, 1], table)
    print(f"corrected codes {corrected}")
    # element 0 is under test at plus with the reference at minus: (1.01 - 1) / 2 on top of the ring
    assert corrected[0] == pytest.approx(7.5 * 1.01 + 0.005, abs=1e-12)
    assert corrected[1] == pytest.approx(-7.5 * 1.01 + 0.005, abs=1e-12)


def test_correction_table_size_is_checked():
    with pytest.raises(calibration.CalibrationError):
        calibration.correct([3], [0], [0], np.zeros(16))
