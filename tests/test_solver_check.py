"""Comparison of the whole-circuit run's flash inputs"""

import numpy as np
import pytest

from vernotch import modulator_bench, solver_check


def test_largest_difference_in_millivolts():
    reference = np.array([[0.100, 9], [-0.200, 3], [0.050, 8]])
    shifted = reference + [[0.0002, 0], [-0.0007, 0], [0.0001, 0]]
    assert solver_check.largest_difference_mv(reference, shifted) == (pytest.approx(0.7), 3)
    shifted = reference + [[-0.0007, 0], [0.0002, 0], [0.0001, 0]]
    assert solver_check.largest_difference_mv(reference, shifted) == (pytest.approx(0.7), 3)


def test_strobes_after_the_first_differing_code_are_not_compared():
    reference = np.array([[0.100, 9], [-0.200, 3], [0.050, 8], [0.3, 12]])
    candidate = np.array([[0.1003, 9], [-0.2004, 4], [0.150, 10], [-0.3, 2]])
    assert solver_check.largest_difference_mv(reference, candidate) == (pytest.approx(0.4), 2)


def test_runs_with_other_strobes_are_refused():
    with pytest.raises(solver_check.CheckError):
        solver_check.largest_difference_mv(np.zeros((10, 2)), np.zeros((9, 2)))
    with pytest.raises(solver_check.CheckError):
        solver_check.largest_difference_mv(np.zeros((0, 2)), np.zeros((0, 2)))
    with pytest.raises(solver_check.CheckError):
        solver_check.largest_difference_mv(np.zeros(10), np.zeros(10))


def test_flash_input_is_read_at_each_rising_strobe():
    times = np.linspace(0, 100e-9, 10001)
    strobe = 1.2 * (((times % 50e-9) > 6e-9) & ((times % 50e-9) < 24e-9))
    w = np.where(times < 50e-9, 0.1, -0.2) + 1e6 * (times % 50e-9)
    vectors = {"time": times, "v(xdut.strobe)": strobe, "v(xdut.wp)": 0.55 + w / 2, "v(xdut.wn)": 0.55 - w / 2}
    inputs = modulator_bench.flash_inputs(vectors, 1.2)
    print(f"flash inputs {inputs}")
    assert inputs == pytest.approx([0.1 + 0.006, -0.2 + 0.006], abs=2e-5)
