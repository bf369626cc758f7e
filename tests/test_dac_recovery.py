"""Finder, planting and charge arithmetic of the DAC recovery bench"""

from pathlib import Path

import numpy as np
import pytest

from vernotch import dac_recovery as bench

ROOT = Path(__file__).resolve().parents[1]
CASE = (ROOT / "tests/cases/dac_extracted_units.spice").read_text()
SCHEMATIC = (ROOT / "cells/dac.sp").read_text()


def halves(text, unit=bench.PLANTED_UNIT):
    lines = bench.logical_lines(text)
    return {side: lines[index] for side, index in
            bench.unit_halves(lines, bench.subcircuit_span(lines, "dac"), unit).items()}


def statement_lines(text):
    return [line for line in bench.logical_lines(text) if line.strip() and not line.lstrip().startswith("*")]


def test_finder_takes_each_half_by_its_nets():
    found = halves(CASE)
    assert found["p"].startswith("X$42 BOTTOM5P TOPP CAP_CMIM")
    assert found["n"].startswith("C$4 topn bottom5n cap_cmim")


def test_finder_reads_the_schematic():
    found = halves(SCHEMATIC)
    assert found["p"].startswith("XC5P topp bottom5p cap_cmim")
    assert found["n"].startswith("XC5N topn bottom5n cap_cmim")


def test_plant_scales_only_the_unit():
    planted = bench.plant(CASE)
    lines = statement_lines(planted)
    assert lines[0].lower().startswith(".subckt dac_planted sump sumn")
    assert lines[-1] == ".ENDS dac_planted"
    changed = [line for line in lines[1:-1] if line not in statement_lines(CASE)]
    assert changed == ["X$42 BOTTOM5P TOPP CAP_CMIM w=8.625u l=8.625u m=1.1",
                       "C$4 topn bottom5n cap_cmim w=8.625u l=8.625u m={1.1*(2)}"]
    assert "C$1 TOPP BOTTOM5P 1.37f" in lines
    assert "C$2 bottom5n topn c=0.92f" in lines
    assert "XSTRAY" not in planted and "XCELL" not in planted


def test_plant_on_the_schematic_touches_two_lines():
    original = statement_lines(SCHEMATIC)
    planted = statement_lines(bench.plant(SCHEMATIC))
    assert len(planted) == len(original)
    differ = [(before, after) for before, after in zip(original, planted) if before != after]
    assert differ[0][1].startswith(".subckt dac_planted sump sumn")
    assert [after for _, after in differ[1:]] == [
        "XC5P topp bottom5p cap_cmim w=8.625u l=8.625u m=1.1",
        "XC5N topn bottom5n cap_cmim w=8.625u l=8.625u m=1.1"]
    assert planted[-1] == ".ends"


def test_ports_keep_their_order():
    ports = bench.ports(bench.logical_lines(CASE), "dac")
    assert ports[:3] == ["sump", "sumn", "vrefp"]
    assert ports[12 + bench.PLANTED_UNIT] == "up5"
    assert ports[-2:] == ["vdda", "vssa"]
    assert len(ports) == 12 + 4 * 18 + 2


@pytest.mark.parametrize("line", ["X$42 BOTTOM5P", "C$4 topn"])
def test_plant_refuses_a_missing_half(line):
    text = "\n".join(row for row in bench.logical_lines(CASE) if not row.startswith(line))
    with pytest.raises(bench.BenchError, match="found 0 cap_cmim"):
        bench.plant(text)


def test_plant_refuses_a_second_device_on_a_half():
    text = CASE.replace("* X$46", "X$46")
    with pytest.raises(bench.BenchError, match="found 2 cap_cmim devices between topn and bottom5n"):
        bench.plant(text)


def test_plant_needs_one_dac():
    with pytest.raises(bench.BenchError, match="0 times"):
        bench.plant(CASE.replace(".SUBCKT DAC ", ".SUBCKT DAC2 "))
    with pytest.raises(bench.BenchError, match="2 times"):
        bench.plant(CASE + SCHEMATIC)
    with pytest.raises(bench.BenchError, match="already defines"):
        bench.plant(CASE + bench.plant(CASE))


def test_deck_drives_each_element():
    ports = bench.ports(bench.logical_lines(SCHEMATIC), "dac")
    clock = ["clk", "phi1", "phi1b", "phi2", "phi2b", "phi1e", "phi2e", "strobe", "strobeb", "vddd", "vssa"]
    deck = bench.deck("header.spice", "cells.spice", "planted.spice", ports, clock, 1.2, 1.2, "out.raw")
    statements = bench.logical_lines(deck)
    for dac, cell in zip(bench.DACS, ("dac", "dac_planted")):
        instance = next(line for line in statements if line.startswith(f"X{dac} ")).split()
        nets = dict(zip(ports, instance[1:-1]))
        assert instance[-1] == cell and len(instance) == len(ports) + 2
        assert nets["up5"] == f"unit_up_{dac}" and nets["upb5"] == f"unit_upb_{dac}"
        assert nets["up17"] == f"reference_up_{dac}" and nets["upb17"] == f"reference_upb_{dac}"
        assert nets["dn5"] == nets["up4"] == "parked" and nets["dnb17"] == nets["upb16"] == "parkedb"
        assert nets["sump"] == f"sump_{dac}" and nets["phi2e"] == "phi2e"
    with pytest.raises(bench.BenchError, match="port vbias"):
        bench.deck("h", "n", "p", ports + ["vbias"], clock, 1.2, 1.2, "out.raw")
    with pytest.raises(bench.BenchError, match="no port upb5"):
        bench.deck("h", "n", "p", [port for port in ports if port != "upb5"], clock, 1.2, 1.2, "out.raw")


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
    """A current that carries a charge in the first 5 ns of a cycle's phi2."""
    start = bench.edge(cycle) + 26e-9
    return np.where((times >= start) & (times < start + 5e-9), charge / 5e-9, 0.0)


def synthetic(charges, vddd=1.2, step=0.05e-9):
    """Counter voltages for the unit and reference charges of both DACs, with controls that move
    2.4 ns (reference) and 15.4 ns (unit) after their clock edges."""
    times = np.arange(0, bench.window(bench.REFERENCE_CYCLE)[1] + 5e-9, step)
    vectors = {"time": times}
    for dac, (unit, reference) in charges.items():
        current = np.full(len(times), 0.6 / bench.COUNT_OHMS)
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
    offset = 0.6 / bench.COUNT_OHMS * bench.PERIOD * 1e15
    print(figures)
    assert figures["unit_charge_fc"] == pytest.approx(78 + offset, rel=1e-5)
    assert figures["reference_charge_fc"] == pytest.approx(80 + offset, rel=1e-5)
    assert figures["planted_unit_charge_fc"] == pytest.approx(86.6 + offset, rel=1e-5)
    assert figures["unit_ratio"] == pytest.approx((78 + offset) / (80 + offset), rel=1e-5)
    assert figures["planted_reference_ratio"] == pytest.approx((80.4 + offset) / (80 + offset), rel=1e-5)
    assert figures["planted_ratio"] == pytest.approx(8.6 / (80 + offset) / 0.1, rel=1e-4)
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
