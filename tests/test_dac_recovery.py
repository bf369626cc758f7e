"""Deck and charge arithmetic of the DAC recovery bench"""

from pathlib import Path

import numpy as np
import pytest

from vernotch import dac_recovery as bench
from vernotch import netlist

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = (ROOT / "cells/dac.sp").read_text()


def test_deck_drives_each_element():
    ports = netlist.ports(netlist.logical_lines(SCHEMATIC), "dac")
    deck = bench.deck("header.spice", "cells.spice", "planted.spice", ports, 1.2, 1.2, "out.raw")
    statements = netlist.logical_lines(deck)
    for dac, cell in zip(bench.DACS, ("dac", "dac_planted")):
        instance = next(line for line in statements if line.startswith(f"X{dac} ")).split()
        nets = dict(zip(ports, instance[1:-1]))
        assert instance[-1] == cell and len(instance) == len(ports) + 2
        assert nets["up5"] == f"unit_up_{dac}" and nets["upb5"] == f"unit_upb_{dac}"
        assert nets["up17"] == f"reference_up_{dac}" and nets["upb17"] == f"reference_upb_{dac}"
        assert nets["dn5"] == f"unit_dn_{dac}" and nets["dnb17"] == f"reference_dnb_{dac}"
        assert nets["up4"] == nets["dnb4"] == nets["dn3"] == nets["upb3"] == nets["dn16"] == "rest_high"
        assert nets["dn4"] == nets["upb4"] == nets["up3"] == nets["dnb3"] == nets["up16"] == "rest_low"
        assert nets["sump"] == f"sump_{dac}" and nets["phi2e"] == "phi2e"
    with pytest.raises(bench.BenchError, match="port vbias"):
        bench.deck("h", "n", "p", ports + ["vbias"], 1.2, 1.2, "out.raw")
    with pytest.raises(bench.BenchError, match="no port upb5"):
        bench.deck("h", "n", "p", [port for port in ports if port != "upb5"], 1.2, 1.2, "out.raw")


def counter(times, current, initial=5.0):
    """Counter voltage for a current into 1 pF shunted by 1 Gohm, exact for a current held over each step.
    It starts high, so that the shunt drains a fraction of a percent of a unit's charge in a window."""
    tau = bench.COUNT_OHMS * bench.COUNT_FARADS
    volts = np.full(len(times), initial)
    for k in range(1, len(times)):
        target = current[k - 1] * bench.COUNT_OHMS
        volts[k] = target + (volts[k - 1] - target) * np.exp(-(times[k] - times[k - 1]) / tau)
    return volts


def charge_pulse(times, charge, cycle):
    """A current that carries a charge in the first 5 ns of a cycle's phi2, on whole time steps."""
    step = times[1] - times[0]
    start = bench.edge(cycle) + 26e-9 - step / 2
    return np.where((times >= start) & (times < start + 5e-9), charge / (round(5e-9 / step) * step), 0.0)


def synthetic(charges, vddd=1.2, step=0.05e-9, baseline=-159e-15):
    """Counter voltages for the unit and reference swings of both DACs on a baseline charge each
    cycle, with controls that move 2.4 ns (reference) and 15.4 ns (unit) after their clock edges."""
    times = np.arange(0, bench.window(bench.REFERENCE_CYCLE)[1] + 5e-9, step)
    vectors = {"time": times}
    for dac, (unit, reference) in charges.items():
        current = np.full(len(times), 0.6 / bench.COUNT_OHMS)
        for cycle in range(bench.REFERENCE_CYCLE + 1):
            current += charge_pulse(times, baseline, cycle)
        current += charge_pulse(times, unit, bench.UNIT_CYCLE) + charge_pulse(times, reference, bench.REFERENCE_CYCLE)
        vectors[f"v(count_{dac})"] = counter(times, current)
    phase = (times - bench.FIRST_EDGE) % bench.PERIOD
    vectors["v(clk)"] = vddd * (phase < bench.PERIOD / 2)
    for element, cycle, delay in (("unit", bench.UNIT_CYCLE, 15.4e-9), ("reference", bench.REFERENCE_CYCLE, 2.4e-9)):
        high = (times >= bench.edge(cycle) + delay) & (times < bench.edge(cycle + 1) + delay)
        vectors[f"v({element}_up_original)"] = vddd * high
        vectors[f"v({element}_upb_original)"] = vddd * ~high
    return vectors


def test_window_charge_adds_back_the_shunt():
    times = np.arange(0, 300e-9, 0.05e-9)
    current = np.full(len(times), 0.6 / bench.COUNT_OHMS) + charge_pulse(times, 79e-15, bench.UNIT_CYCLE)
    volts = counter(times, current)
    start, stop = bench.window(bench.UNIT_CYCLE)
    expected_fc = 79 + 0.6 / bench.COUNT_OHMS * (stop - start) * 1e15
    assert bench.window_charge(times, volts, start, stop) * 1e15 == pytest.approx(expected_fc, rel=1e-5)
    held_fc = np.diff(np.interp([start, stop], times, volts))[0] * bench.COUNT_FARADS * 1e15
    assert held_fc == pytest.approx(expected_fc - 5.0 * (stop - start) / bench.COUNT_OHMS * 1e15, rel=1e-4)
    assert held_fc != pytest.approx(expected_fc, rel=1e-3)
    with pytest.raises(bench.BenchError, match="does not cover"):
        bench.window_charge(times[times < stop - 1e-9], volts[times < stop - 1e-9], start, stop)


def test_figures_known_answer():
    figures = bench.figures(synthetic({"original": (78e-15, 80e-15), "planted": (86.6e-15, 80.4e-15)}), 1.2)
    print(figures)
    assert figures["unit_charge_fc"] == pytest.approx(78, rel=1e-4)
    assert figures["reference_charge_fc"] == pytest.approx(80, rel=1e-4)
    assert figures["planted_unit_charge_fc"] == pytest.approx(86.6, rel=1e-4)
    assert figures["unit_ratio"] == pytest.approx(78 / 80, rel=1e-4)
    assert figures["planted_reference_ratio"] == pytest.approx(80.4 / 80, rel=1e-4)
    assert figures["planted_ratio"] == pytest.approx(8.6 / 80 / 0.1, rel=1e-4)
    assert figures["unit_control_ns"] == pytest.approx(15.4, abs=0.06)
    assert figures["reference_control_ns"] == pytest.approx(2.4, abs=0.06)


def test_figures_keep_the_sign_of_the_planted_error():
    figures = bench.figures(synthetic({"original": (86.6e-15, 80e-15), "planted": (78e-15, 80e-15)}), 1.2)
    assert figures["planted_ratio"] == pytest.approx(-8.6 / 80 / 0.1, rel=1e-3)


def test_figures_refuse_a_broken_run():
    vectors = synthetic({"original": (78e-15, 80e-15), "planted": (86.6e-15, 80e-15)})
    del vectors["v(count_planted)"]
    with pytest.raises(bench.BenchError, match="count_planted"):
        bench.figures(vectors, 1.2)

    vectors = synthetic({"original": (78e-15, 80e-15), "planted": (86.6e-15, 80e-15)})
    vectors["v(unit_up_original)"] = np.zeros(len(vectors["time"]))
    with pytest.raises(bench.BenchError, match="unit's controls did not move"):
        bench.figures(vectors, 1.2)

    vectors = synthetic({"original": (78e-15, -80e-15), "planted": (86.6e-15, -80e-15)})
    with pytest.raises(bench.BenchError, match="not positive"):
        bench.figures(vectors, 1.2)


@pytest.mark.parametrize("kind", ["up", "upb"])
@pytest.mark.parametrize("shift, expected", [(1e-9, 15.4), (-1e-9, 14.4)])
def test_control_delay_takes_the_first_move(kind, shift, expected):
    vectors = synthetic({"original": (78e-15, 80e-15), "planted": (86.6e-15, 80e-15)})
    steps = round(shift / (vectors["time"][1] - vectors["time"][0]))
    vectors[f"v(unit_{kind}_original)"] = np.roll(vectors[f"v(unit_{kind}_original)"], steps)
    assert bench.control_delay(vectors, "unit", bench.UNIT_CYCLE, 1.2) * 1e9 == pytest.approx(expected, abs=0.06)
