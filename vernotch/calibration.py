"""Demodulator, unit table and digital correction"""

import numpy as np

from .loop import COMPARATORS, ELEMENTS, RING, element_states, window_sum, window_weight

FRACTION_BITS = 16
TABLE_BITS = 20


class CalibrationError(ValueError):
    """A stream or table entry that the calibration can't accept."""


def reciprocal(window):
    total = window_sum(window)
    return ((1 << 32) + total // 2) // total


def table_word(accumulated, window):
    """The 20-bit table word that the sequencer writes for a weighted sum."""
    value = (accumulated * reciprocal(window) + (1 << (FRACTION_BITS - 1))) >> FRACTION_BITS
    return value & ((1 << TABLE_BITS) - 1)


def table_lsb(word):
    """A 20-bit table word as a unit error in LSB."""
    word = int(word)
    if not 0 <= word < 1 << TABLE_BITS:
        raise CalibrationError(f"table word {word:#x} is wider than {TABLE_BITS} bits")
    if word >= 1 << (TABLE_BITS - 1):
        word -= 1 << TABLE_BITS
    return word / (1 << FRACTION_BITS)


def demodulate(codes, chops, window, delay=1):
    """Unit error in LSB from N codes and the chop bits applied with them.

    codes[n] is paired with chops[n - delay]; the taper is w[n] = min(n + 1, N - n) and the
    result is 2 sum(w v b) / sum(w), with v in LSB and b = +-1.
    """
    codes = np.asarray(codes)
    chops = np.asarray(chops)
    if len(codes) != window + delay or len(chops) != window + delay:
        raise CalibrationError(f"a window of {window} needs {window + delay} codes and chop bits, "
                               f"not {len(codes)} and {len(chops)}")
    if np.any((codes < 0) | (codes > COMPARATORS)) or np.any((chops != 0) & (chops != 1)):
        raise CalibrationError("codes must lie in 0..15 and chop bits in 0..1")
    weights = np.array([window_weight(n, window) for n in range(window)])
    signs = 2 * chops[:window] - 1
    levels = codes[delay:] - COMPARATORS / 2
    return 2 * float(np.sum(weights * signs * levels)) / window_sum(window)


def check_entry(entry_lsb, codes, chops, window, tolerance=2e-4):
    """Raise unless a table entry equals the demodulated estimate of the same codes."""
    expected = demodulate(codes, chops, window)
    if not abs(entry_lsb - expected) <= tolerance:
        raise CalibrationError(f"table entry {entry_lsb:+.5f} LSB differs from the demodulated {expected:+.5f} LSB")
    return expected


def correct(codes, units, chops, table):
    """Corrected output in LSB: each code as the sum of the weights of the elements that it used."""
    table = np.asarray(table, dtype=float)
    if table.shape != (RING,):
        raise CalibrationError(f"the unit table has {RING} entries, not {table.shape}")
    errors = np.zeros(ELEMENTS)
    errors[:RING] = table
    return np.array([np.dot(element_states(code, unit, chop), 1.0 + errors) / 2
                     for code, unit, chop in zip(codes, units, chops)])
