"""Ideal vernotch loop"""

import numpy as np

LEVELS = 16
COMPARATORS = LEVELS - 1
RING = 17
REFERENCE = 17
ELEMENTS = 18

A1, A2, B = 1.0, 2.0, 2.0
C1, C2, C3 = 1.0, 0.25, 0.25


def thresholds():
    """Comparator thresholds in units of full scale, lowest first."""
    return (2 * np.arange(1, LEVELS) - 16) / COMPARATORS


def element_states(code, unit, chop):
    """Plus (+1), minus (-1) or parked (0) for each of the 18 elements."""
    states = np.zeros(ELEMENTS, dtype=int)
    for position in range(COMPARATORS):
        states[(unit + 1 + position) % RING] = 1 if position < code else -1
    states[unit] = 1 if chop else -1
    states[REFERENCE] = -1 if chop else 1
    return states


def dac_output(states, errors):
    """Feedback in units of full scale; errors are unit errors against the reference, in LSB."""
    return float(np.dot(states, 1.0 + np.asarray(errors))) / COMPARATORS


def window_weight(index, window):
    return index + 1 if index < window // 2 else window - index


def window_sum(window):
    half = window // 2
    return half * (half + 1)


def advance(state, sampled, feedback):
    """Delaying integrators and resonator over one cycle."""
    integrator1, integrator2, resonator = state
    return (integrator1 + A1 * (sampled - feedback), integrator2 + A2 * integrator1, -resonator + B * integrator1)


def summation(held, state):
    integrator1, integrator2, resonator = state
    return held + C1 * integrator1 + C2 * integrator2 + C3 * resonator


def noise_transfer(length):
    """Impulse response from quantisation error to output, with the quantiser made linear."""
    state, held, response = (0.0, 0.0, 0.0), 0.0, []
    for n in range(length):
        output = held + (1.0 if n == 0 else 0.0)
        response.append(output)
        state = advance(state, 0.0, output)
        held = summation(0.0, state)
    return np.array(response)


class Sequencer:
    """Cycle-true copy of the calibration sequencer in rtl/."""

    def __init__(self, window=256, holdoff=2):
        self.window = window
        self.holdoff = holdoff
        self.unit = 0
        self.chop = 0
        self.chop_delayed = 0
        self.count = 0
        self.accumulator = 0

    def clock(self, code, calibrating):
        """One rising clock edge with the code held in therm; returns (unit, sum) at a dump."""
        entry = None
        if not calibrating:
            self.count = 0
            self.accumulator = 0
        else:
            index = self.count - self.holdoff
            if 0 <= index < self.window:
                sign = 1 if self.chop_delayed else -1
                self.accumulator += window_weight(index, self.window) * sign * (2 * code - COMPARATORS)
                if index == self.window - 1:
                    entry = self.unit, self.accumulator
                    self.accumulator = 0
            if self.count == self.holdoff + self.window:
                self.unit = (self.unit + 1) % RING
                self.count = 0
            else:
                self.count += 1
        self.chop_delayed = self.chop
        self.chop ^= 1
        return entry


def simulate(summation_input, integrator_input, start=0.0, errors=None, calibrating=None,
             window=256, threshold_offsets=None):
    """Run the equations of the architecture, section Loop, one hardware cycle an index.

    summation_input[m] is u at the end of phi2 of cycle m and integrator_input[m] is u at the
    end of its phi1, in full-scale units; start is w held before cycle 0. Returns the code
    applied in each cycle with the unit under test and chop bit applied with it, the
    integrator states after the cycle, and the sequencer's dumps as (cycle, unit, sum).
    """
    cycles = len(summation_input)
    errors = np.zeros(ELEMENTS) if errors is None else np.asarray(errors, dtype=float)
    calibrating = np.ones(cycles, bool) if calibrating is None else np.asarray(calibrating, bool)
    levels = thresholds() + (0.0 if threshold_offsets is None else np.asarray(threshold_offsets))
    sequencer = Sequencer(window)
    codes = np.zeros(cycles, dtype=int)
    units = np.zeros(cycles, dtype=int)
    chops = np.zeros(cycles, dtype=int)
    states = np.zeros((cycles, 3))
    dumps = []
    state = (0.0, 0.0, 0.0)
    code = int(np.sum(start > levels))

    for m in range(cycles):
        codes[m], units[m], chops[m] = code, sequencer.unit, sequencer.chop
        feedback = dac_output(element_states(code, sequencer.unit, sequencer.chop), errors)

        state = advance(state, integrator_input[m], feedback)
        states[m] = state

        # summation held at the end of phi2, decided early in the next phi1
        w = summation(summation_input[m], state)
        entry = sequencer.clock(code, calibrating[m])
        if entry:
            dumps.append((m, *entry))
        code = int(np.sum(w > levels))
    return codes, units, chops, states, dumps


def tone(cycles, amplitude, bin_number, record, phase=np.pi / 2):
    """A coherent tone at the end of phi2, at the end of phi1, and before cycle 0."""
    n = np.arange(cycles)
    omega = 2 * np.pi * bin_number / record
    summation = amplitude * np.sin(omega * (n + 1) + phase)
    integrator = amplitude * np.sin(omega * (n + 0.5) + phase)
    return summation, integrator, amplitude * np.sin(phase)
