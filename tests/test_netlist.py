"""DAC units found by their nets"""

from pathlib import Path

import pytest

from vernotch import modulator_bench, netlist

ROOT = Path(__file__).resolve().parents[1]
CASE = (ROOT / "tests/cases/dac_extracted_units.spice").read_text()
SCHEMATIC = (ROOT / "cells/dac.sp").read_text()


UNIT = 5


def plant(text):
    return netlist.planted_copy(text, UNIT, 1.1, "dac_planted")


def halves(text, unit=UNIT):
    lines = netlist.logical_lines(text)
    return {side: lines[index] for side, index in
            netlist.unit_halves(lines, netlist.subcircuit_span(lines, "dac"), unit).items()}


def statement_lines(text):
    return [line for line in netlist.logical_lines(text) if line.strip() and not line.lstrip().startswith("*")]


def test_finder_takes_each_half_by_its_nets():
    found = halves(CASE)
    assert found["p"].startswith("X$42 BOTTOM5P TOPP CAP_CMIM")
    assert found["n"].startswith("C$4 topn bottom5n cap_cmim")


def test_finder_reads_the_schematic():
    found = halves(SCHEMATIC)
    assert found["p"].startswith("XC5P topp bottom5p cap_cmim")
    assert found["n"].startswith("XC5N topn bottom5n cap_cmim")


def test_plant_scales_only_the_unit():
    planted = plant(CASE)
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
    planted = statement_lines(plant(SCHEMATIC))
    assert len(planted) == len(original)
    differ = [(before, after) for before, after in zip(original, planted) if before != after]
    assert differ[0][1].startswith(".subckt dac_planted sump sumn")
    assert [after for _, after in differ[1:]] == [
        "XC5P topp bottom5p cap_cmim w=8.625u l=8.625u m=1.1",
        "XC5N topn bottom5n cap_cmim w=8.625u l=8.625u m=1.1"]
    assert planted[-1] == ".ends"


def test_ports_keep_their_order():
    ports = netlist.ports(netlist.logical_lines(CASE), "dac")
    assert ports[:3] == ["sump", "sumn", "vrefp"]
    assert ports[12 + UNIT] == "up5"
    assert ports[-2:] == ["vdda", "vssa"]
    assert len(ports) == 12 + 4 * 18 + 2


@pytest.mark.parametrize("line", ["X$42 BOTTOM5P", "C$4 topn"])
def test_plant_refuses_a_missing_half(line):
    text = "\n".join(row for row in netlist.logical_lines(CASE) if not row.startswith(line))
    with pytest.raises(netlist.NetlistError, match="found 0 cap_cmim"):
        plant(text)


def test_plant_refuses_a_second_device_on_a_half():
    text = CASE.replace("* X$46", "X$46")
    with pytest.raises(netlist.NetlistError, match="found 2 cap_cmim devices between topn and bottom5n"):
        plant(text)


def test_plant_needs_one_dac():
    with pytest.raises(netlist.NetlistError, match="0 times"):
        plant(CASE.replace(".SUBCKT DAC ", ".SUBCKT DAC2 "))
    with pytest.raises(netlist.NetlistError, match="2 times"):
        plant(CASE + SCHEMATIC)
    with pytest.raises(netlist.NetlistError, match="already defines"):
        plant(CASE + plant(CASE))


def test_modulator_plant_scales_in_place():
    planted = modulator_bench.plant(SCHEMATIC)
    assert "XC0P topp bottom0p cap_cmim w=8.625u l=8.625u m=1.1" in planted
    assert "XC0N topn bottom0n cap_cmim w=8.625u l=8.625u m=1.1" in planted
    assert planted.lower().count("m=1.1") == 2
    assert "XC1P topp bottom1p cap_cmim w=8.625u l=8.625u\n" in planted
