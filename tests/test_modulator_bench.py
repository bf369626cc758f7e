"""Helpers of the whole-modulator bench"""

import numpy as np
import pytest

from vernotch import calibration, modulator_bench as bench

def test_stimulus_timing():
    stimulus = bench.Stimulus(276, 50e-9)
    assert stimulus.edge(0) == pytest.approx(25e-9)
    assert stimulus.frequency == pytest.approx(20e6 * 3 / 256)
    summation, integrator, start = stimulus.ideal_inputs()
    assert start == pytest.approx(10 ** (-3 / 20) * np.sin(0.05), rel=1e-9)
    assert 0 < start < 2 / 15
    assert np.abs(summation).max() == pytest.approx(10 ** (-3 / 20), rel=1e-3)


def synthetic_vectors(stimulus, codes, chops, units, writes, vddd=1.2):
    """Logic levels that change 2 ns after each edge, as the flash and sequencer do."""
    times = np.sort(np.r_[stimulus.edge(np.arange(stimulus.cycles + 1)) + 1.99e-9,
                          stimulus.edge(np.arange(stimulus.cycles + 1)) + 2e-9,
                          stimulus.edge(np.arange(stimulus.cycles + 1)) + 3e-9, 0.0])
    cycle = np.clip(np.searchsorted(stimulus.edge(np.arange(stimulus.cycles + 1)) + 2e-9, times, "right") - 1, 0,
                    stimulus.cycles - 1)
    vectors = {"time": times}
    for k in range(15):
        vectors[f"v(t{k})"] = vddd * (codes[cycle] > k)
    vectors["v(chop)"] = vddd * chops[cycle]
    for k in range(5):
        vectors[f"v(unit{k})"] = vddd * ((units[cycle] >> k) & 1)
    valid = np.zeros(stimulus.cycles, int)
    words = np.zeros(stimulus.cycles, int)
    for where, word in writes:
        valid[where], words[where] = 1, word
    vectors["v(table_valid)"] = vddd * valid[cycle]
    for k in range(5):
        vectors[f"v(index{k})"] = vddd * ((units[cycle] >> k) & 1)
    for k in range(20):
        vectors[f"v(table{k})"] = vddd * ((words[cycle] >> k) & 1)
    return vectors


def test_sample_reads_each_cycle():
    stimulus = bench.Stimulus(20, 50e-9)
    generator = np.random.default_rng(1)
    codes = generator.integers(0, 16, 20)
    chops = np.arange(20) % 2
    units = np.r_[np.zeros(10, int), np.ones(10, int)]
    word = calibration.table_word(-1651, 256)
    vectors = synthetic_vectors(stimulus, codes, chops, units, [(9, word)])
    got_codes, got_chops, got_units, writes = bench.sample(vectors, stimulus, 1.2)
    assert np.array_equal(got_codes, codes) and np.array_equal(got_chops, chops)
    assert np.array_equal(got_units, units)
    assert writes == [(9, 0, pytest.approx(-0.1, abs=1e-4))]


def test_sample_refuses_a_short_run():
    stimulus = bench.Stimulus(20, 50e-9)
    vectors = synthetic_vectors(stimulus, np.zeros(20, int), np.zeros(20, int), np.zeros(20, int), [])
    keep = vectors["time"] < stimulus.edge(15)
    with pytest.raises(bench.BenchError):
        bench.sample({name: value[keep] for name, value in vectors.items()}, stimulus, 1.2)


def test_leading_matches():
    assert bench.leading_matches([1, 2, 3, 4], [1, 2, 5, 4]) == 2
    assert bench.leading_matches([1, 2], [1, 2]) == 2
    assert bench.leading_matches([0, 2], [1, 2]) == 0


def test_statistics_per_cycle():
    log = "Transient iterations = 26024\nAccepted timepoints = 4524\nRejected timepoints = 1467\n"
    found = bench.statistics(log, 18)
    assert found == pytest.approx({"timepoints": 4524 / 18, "rejected": 1467 / 18, "iterations": 26024 / 18})


def test_statistics_refuse_a_log_without_them():
    with pytest.raises(bench.BenchError, match="Rejected timepoints"):
        bench.statistics("Transient iterations = 26024\nAccepted timepoints = 4524\n", 18)


def test_peak_swings_read_each_differential_pair():
    """The largest swing wins whether it comes early or late, and only cycles from the first count."""
    stimulus = bench.Stimulus(20, 50e-9)
    times = np.linspace(0, stimulus.edge(20), 4001)
    vectors = {"time": times}
    for node, value in zip(bench.STATE_NODES, (0.7, 0.5, 0.55, 0.65, 0.6, 0.3)):
        vectors[f"v(xdut.{node})"] = np.full_like(times, value)
    early = (times > stimulus.edge(6)) & (times < stimulus.edge(9))
    vectors["v(xdut.i1p)"] = np.where(early, 0.85, 0.7)
    vectors["v(xdut.i2n)"] = np.where(times > stimulus.edge(15), 0.15, 0.65)
    swings = bench.peak_swings(vectors, stimulus, 4)
    print(f"swings from cycle 4: {swings}")
    assert swings == pytest.approx([0.35, 0.4, 0.3])
    assert bench.peak_swings(vectors, stimulus, 10) == pytest.approx([0.2, 0.4, 0.3])


def control_vectors(stimulus, codes, chops, units, vddd=1.2):
    """DAC controls that follow the ring mapping, changing 8 ns into each cycle."""
    edges = stimulus.edge(np.arange(stimulus.cycles + 1))
    times = np.arange(0.0, edges[-1], 0.5e-9)
    cycle = np.clip(np.searchsorted(edges + 8e-9, times, "right") - 1, 0, stimulus.cycles - 1)
    states = np.array([bench.loop.element_states(codes[n], units[n], chops[n]) for n in range(stimulus.cycles)])
    vectors = {"time": times}
    for k in range(bench.loop.ELEMENTS):
        vectors[f"v(up{k})"] = vddd * (states[cycle, k] > 0)
        vectors[f"v(dn{k})"] = vddd * (states[cycle, k] < 0)
        vectors[f"v(upb{k})"] = vddd - vectors[f"v(up{k})"]
        vectors[f"v(dnb{k})"] = vddd - vectors[f"v(dn{k})"]
    return vectors


def twelve_cycles():
    """Twelve cycles of codes with chop toggling and element 0 under test, and their controls."""
    stimulus = bench.Stimulus(12, 50e-9)
    codes = np.array([8, 9, 7, 6, 8, 10, 3, 4, 8, 8, 7, 12])
    chops = np.arange(12) % 2
    units = np.zeros(12, int)
    return stimulus, codes, chops, units, control_vectors(stimulus, codes, chops, units)


def test_control_errors_find_a_stuck_element():
    stimulus, codes, chops, units, vectors = twelve_cycles()
    assert bench.control_errors(vectors, stimulus, codes, units, chops, 1.2) == []
    # element 8 (ring position 7) held at plus through cycles 6 and 7, where code 3 and 4 want minus
    held = (vectors["time"] > stimulus.edge(6)) & (vectors["time"] < stimulus.edge(8))
    vectors["v(up8)"] = np.where(held, 1.2, vectors["v(up8)"])
    vectors["v(dn8)"] = np.where(held, 0.0, vectors["v(dn8)"])
    vectors["v(upb8)"] = np.where(held, 0.0, vectors["v(upb8)"])
    vectors["v(dnb8)"] = np.where(held, 1.2, vectors["v(dnb8)"])
    assert bench.control_errors(vectors, stimulus, codes, units, chops, 1.2) == [6, 7]


def test_control_errors_find_a_stuck_complement():
    """A complement that fails to follow its control is caught while the control itself is right."""
    stimulus, codes, chops, units, vectors = twelve_cycles()
    # the reference's dn complement stuck high, which matters only where chop asks for dn
    vectors["v(dnb17)"] = np.full_like(vectors["time"], 1.2)
    assert bench.control_errors(vectors, stimulus, codes, units, chops, 1.2) == [1, 3, 5, 7, 9, 11]
    # element 2's up complement held high in cycle 4 only, where up is high
    vectors = control_vectors(stimulus, codes, chops, units)
    late = (vectors["time"] > stimulus.edge(4) + 8e-9) & (vectors["time"] < stimulus.edge(5) + 8e-9)
    assert np.all(vectors["v(up2)"][late] > 0.6)
    vectors["v(upb2)"] = np.where(late, 1.2, vectors["v(upb2)"])
    assert bench.control_errors(vectors, stimulus, codes, units, chops, 1.2) == [4]


def test_resonator_pole_recovers_k_in_both_directions():
    stimulus = bench.Stimulus(80, 50e-9)
    rng = np.random.default_rng(7)
    integrator1 = 0.05 * rng.standard_normal(80)
    for k in (0.98, 1.03):
        resonator = np.zeros(80)
        for n in range(1, 80):
            resonator[n] = -k * resonator[n - 1] + 2 * integrator1[n - 1] + 1e-3
        ends = stimulus.edge(np.arange(80) + 1) - 1e-9
        vectors = {"time": ends, "v(xdut.i1p)": 0.55 + integrator1 / 2, "v(xdut.i1n)": 0.55 - integrator1 / 2,
                   "v(xdut.rp)": 0.55 + resonator / 2, "v(xdut.rn)": 0.55 - resonator / 2}
        assert bench.resonator_pole(vectors, stimulus, 0) == pytest.approx(k, abs=1e-6)
