"""DAC planted-unit recovery bench"""

import os
import re
import resource
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

from . import rawfile
from .modulator_bench import HANDOVER_DELAY
from .netlist import NetlistError, logical_lines, planted_copy, ports

PLANTED_UNIT = 5
REFERENCE = 17
PLANTED_ERROR = 0.10
PLANTED_NAME = "dac_planted"
DACS = ("original", "planted")
PERIOD = 50e-9
FIRST_EDGE = 5.1e-9
BASELINE_CYCLE = 1
UNIT_CYCLE = 2
REFERENCE_CYCLE = 3
# Every element is driven in every cycle, as in the loop, so that no floating plate couples charge
# through the wiring: the even units rest at up, the others at dn, and the summing nodes take about
# two units a cycle.
RESTING_UP = frozenset(range(0, 16, 2))
# Each count runs from late phi1 to late phi1, after the decisions have reached the DAC.
WINDOW_START = 20e-9
DATA_LEAD = 15e-9
OUTPUT_OHMS = 1000
REFERENCE_OHMS = 10
COUNT_FARADS = 1e-12
COUNT_OHMS = 1e9
# The header's reltol of 1e-4 moves planted_ratio by 1e-5 at tt and nearly doubles the run time.
SOLVER = "reltol=1e-3"
REFERENCES = (("vrefp", 0.9), ("vrefn", 0.2), ("vcm", 0.55), ("vcmi", 0.3))
SHARED_PORTS = ("phi1", "phi1b", "phi2", "phi2b", "phi1e", "phi2e", "vdda", "vssa")
# phases as the clock generator gives them at tt: level at the start, then the first edge and the
# second edge after each rising clock edge, in seconds
PHASES = (("phi1", 0, 1.074e-9, 25.638e-9), ("phi1b", 1, 1.138e-9, 25.310e-9),
          ("phi2", 1, 0.441e-9, 26.099e-9), ("phi2b", 0, 0.190e-9, 26.202e-9),
          ("phi1e", 0, 0.969e-9, 25.199e-9), ("phi2e", 1, 0.112e-9, 26.078e-9))
PHASE_EDGE = 0.3e-9
PHASE_OHMS = 50


class BenchError(RuntimeError):
    """The bench could not produce its figures."""


def progress(message):
    print(f"dac_recovery: {message}", file=sys.stderr, flush=True)


def dac_net(port, dac):
    """The bench net on one port of one DAC."""
    control = re.fullmatch(r"(up|dn)(b?)(\d+)", port)
    if control:
        kind, complement, index = control[1], control[2], int(control[3])
        element = {PLANTED_UNIT: "unit", REFERENCE: "reference"}.get(index)
        if element:
            return f"{element}_{kind}{complement}_{dac}"
        high = (kind == "up") == (index in RESTING_UP)
        return "rest_high" if high != bool(complement) else "rest_low"
    if port in ("sump", "sumn", *(name for name, _ in REFERENCES)):
        return f"{port}_{dac}"
    if port in SHARED_PORTS:
        return port
    raise BenchError(f"subcircuit dac has a port {port} that the bench does not drive")


def edge(cycle):
    """Middle of the rising clock edge that starts a cycle."""
    return FIRST_EDGE + cycle * PERIOD


def window(cycle):
    return edge(cycle) + WINDOW_START, edge(cycle + 1) + WINDOW_START


def pulse(cycle, vddd):
    """A level high through one cycle's sampling edges, with its edges in the previous phi2."""
    rise, fall = edge(cycle) - DATA_LEAD, edge(cycle + 1) - DATA_LEAD
    return f"PWL(0 0 {rise:.6g} 0 {rise + 0.2e-9:.6g} {vddd} {fall:.6g} {vddd} {fall + 0.2e-9:.6g} 0)"


def wrapped(line):
    return "\n+ ".join(textwrap.wrap(line, 100, break_long_words=False, break_on_hyphens=False))


def phase_source(name, start, first, second, vddd):
    """A phase from a 50 ohm driver, its edges centred where the clock generator puts them."""
    low, high = (vddd, 0) if start else (0, vddd)
    delay = FIRST_EDGE + first - PHASE_EDGE / 2
    width = second - first - PHASE_EDGE
    return (f"V{name} {name}_source 0 PULSE({low} {high} {delay:.6g} {PHASE_EDGE:.3g} {PHASE_EDGE:.3g} "
            f"{width:.6g} {PERIOD:.6g})\nR{name} {name}_source {name} {PHASE_OHMS}")


def deck(header, netlist, planted, dac_ports, vdd, vddd, raw):
    for port in (f"{kind}{index}" for kind in ("up", "upb") for index in (PLANTED_UNIT, REFERENCE)):
        if port not in dac_ports:
            raise BenchError(f"subcircuit dac has no port {port}")

    sections = []
    for dac in DACS:
        lines = [f"* {dac} DAC"]
        for name, volts in REFERENCES:
            lines += [f"V{name}_{dac} {name}_{dac}_source 0 {volts}",
                      f"R{name}_{dac} {name}_{dac}_source {name}_{dac} {REFERENCE_OHMS}",
                      f"XCD{name}_{dac} {name}_{dac} vssa cap_cmim w=60u l=60u"]
        lines += [f"Vsump_{dac} sump_{dac} 0 0.3", f"Vsumn_{dac} sumn_{dac} 0 0.3",
                  f"Fsump_{dac} 0 count_{dac} Vsump_{dac} 1", f"Fsumn_{dac} count_{dac} 0 Vsumn_{dac} 1",
                  f"Ccount_{dac} count_{dac} 0 {COUNT_FARADS:g}", f"Rcount_{dac} count_{dac} 0 {COUNT_OHMS:g}"]
        sections.append("\n".join(lines))
    # dn follows upb and dnb follows up, each from its own output cell
    sources = {"up": "up", "upb": "upb", "dn": "upb", "dnb": "up"}
    cells = [f"R{element}_{kind}_{dac} {element}_{sources[kind]}_drive {element}_{kind}_{dac} {OUTPUT_OHMS}"
             for dac in DACS for element in ("unit", "reference") for kind in sources]
    instances = [wrapped(f"X{dac} {' '.join(dac_net(port, dac) for port in dac_ports)} {cell}")
                 for dac, cell in zip(DACS, ("dac", PLANTED_NAME))]
    phases = "\n".join(phase_source(*phase, vddd) for phase in PHASES)
    saved = " ".join(["v(clk)", *(f"v(count_{dac})" for dac in DACS),
                      *(f"v({element}_{kind}_original)" for element in ("unit", "reference")
                        for kind in ("up", "upb"))])
    stop = window(REFERENCE_CYCLE)[1] + 5e-9
    return f"""DAC planted-unit recovery
.include {header}
.include {netlist}
.include {planted}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0

* references behind 10 ohm with on-chip decoupling, and summing nodes held at vcmi
* Each DAC's charge of sump minus sumn is counted on 1 pF, so that 1 mV is 1 fC. The 1 Gohm
* keeps the operating point solvable; its current is added back from the integral.
{chr(10).join(sections)}

* controls of the elements at rest
Vrest_low rest_low 0 0
Vrest_high rest_high 0 {vddd}

* clock, and the phases with the clock generator's edges at tt
* A drawn block's row holds only on drawn cells, so the phases come from sources here.
Vclk clocksource 0 PULSE(0 {vddd} {FIRST_EDGE - 0.1e-9:.6g} 0.2n 0.2n {PERIOD / 2 - 0.2e-9:.6g} {PERIOD:.6g})
Rclk clocksource clk 50
{phases}

* baseline in cycle {BASELINE_CYCLE}, unit to up in cycle {UNIT_CYCLE} and reference to up in cycle {REFERENCE_CYCLE}
Vunit unit_source 0 {pulse(UNIT_CYCLE, vddd)}
Vreference reference_source 0 {pulse(REFERENCE_CYCLE, vddd)}
Aread [phi1 unit_source reference_source] [sequencer_clock unit_data reference_data] to_logic
.model to_logic adc_bridge in_low={0.5 * vddd:.4g} in_high={0.5 * vddd:.4g} rise_delay=50p fall_delay=50p

* move the reference with chop, 1.2 ns after phi1 as the co-simulated sequencer answers
Areference reference_data sequencer_clock NULL NULL reference_up reference_upb sequencer_state
.model sequencer_state d_dff clk_delay=1.2n set_delay=0.1n reset_delay=0.1n rise_delay=1p fall_delay=1p

* move the unit with the decisions handed over {HANDOVER_DELAY} after phi1
* The whole-circuit bench's hand-over flip-flops keep XSPICE's default 1 ns output delay on top
* of their 10 ps clock delay, so its decisions reach the DAC about 18.4 ns after the clock edge.
* Both delays are kept here to move the unit at that instant.
Alate sequencer_clock handover late
.model late d_buffer rise_delay={HANDOVER_DELAY} fall_delay=1n
Aunit unit_data handover NULL NULL unit_handed unit_handedb handover_flop
.model handover_flop d_dff clk_delay=10p set_delay=0.1n reset_delay=0.1n rise_delay=1n fall_delay=1n
Aunit_up unit_handed unit_up sequencer_answer
Aunit_upb unit_handedb unit_upb sequencer_answer
.model sequencer_answer d_buffer rise_delay=1.2n fall_delay=1.2n

* logic output cells, about 1 kohm, one for each DAC
Adrive [unit_up unit_upb reference_up reference_upb]
+ [unit_up_drive unit_upb_drive reference_up_drive reference_upb_drive] levels
.model levels dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
{chr(10).join(cells)}

* both DACs, on the same phases and controls
{chr(10).join(instances)}

.control
save {saved}
option {SOLVER}
tran 1n {stop:.6g}
write {raw}
.endc
.end
"""


def crossing(times, values, level, after, rising):
    """First time after an instant at which a waveform crosses a level in one direction."""
    above = values > level
    moves = np.flatnonzero((above[1:] != above[:-1]) & (above[1:] == rising) & (times[1:] > after))
    if not len(moves):
        return None
    k = moves[0]
    return times[k] + (level - values[k]) / (values[k + 1] - values[k]) * (times[k + 1] - times[k])


def window_charge(times, count, start, stop):
    """Charge into the counter over a window, with what its shunt resistor drained added back."""
    if times[0] > start or times[-1] < stop:
        raise BenchError(f"the run does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    inside = (times > start) & (times < stop)
    span = np.r_[start, times[inside], stop]
    volts = np.interp(span, times, count)
    drained = np.trapezoid(volts, span) / COUNT_OHMS
    return (volts[-1] - volts[0]) * COUNT_FARADS + drained


def control_delay(vectors, element, cycle, vddd):
    """Time from the clock edge to the first move of an element's control or complement."""
    times = vectors["time"]
    clock = crossing(times, vectors["v(clk)"], vddd / 2, edge(cycle) - 1e-9, True)
    moves = [crossing(times, vectors[f"v({element}_{kind}_original)"], vddd / 2, edge(cycle) - 1e-9, rising)
             for kind, rising in (("up", True), ("upb", False))]
    if clock is None or None in moves:
        raise BenchError(f"the {element}'s controls did not move in cycle {cycle}")
    return min(moves) - clock


def figures(vectors, vddd):
    """Charges of unit and reference on both DACs, the planted unit's extra charge, and control timing."""
    needed = ["time", "v(clk)", *(f"v(count_{dac})" for dac in DACS),
              *(f"v({element}_{kind}_original)" for element in ("unit", "reference") for kind in ("up", "upb"))]
    missing = [name for name in needed if name not in vectors]
    if missing:
        raise BenchError(f"the run saved no {', '.join(missing)}")
    times = vectors["time"]
    swings = {}
    for dac in DACS:
        count = vectors[f"v(count_{dac})"]
        baseline = window_charge(times, count, *window(BASELINE_CYCLE))
        swings[dac] = {"unit": window_charge(times, count, *window(UNIT_CYCLE)) - baseline,
                       "reference": window_charge(times, count, *window(REFERENCE_CYCLE)) - baseline}
    reference = swings["original"]["reference"]
    if not reference > 0:
        raise BenchError(f"the reference's swing is {reference:.4g} C, not positive")
    extra = swings["planted"]["unit"] - swings["original"]["unit"]
    return {
        "unit_charge_fc": swings["original"]["unit"] * 1e15,
        "reference_charge_fc": reference * 1e15,
        "planted_unit_charge_fc": swings["planted"]["unit"] * 1e15,
        "unit_ratio": swings["original"]["unit"] / reference,
        "planted_reference_ratio": swings["planted"]["reference"] / reference,
        "unit_control_ns": control_delay(vectors, "unit", UNIT_CYCLE, vddd) * 1e9,
        "reference_control_ns": control_delay(vectors, "reference", REFERENCE_CYCLE, vddd) * 1e9,
        "planted_ratio": extra / reference / PLANTED_ERROR,
    }


def run_ngspice(folder, deck_name):
    """Run a deck in batch mode; returns the exit code and the CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return done.returncode, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    text = netlist.read_text(errors="replace")

    # plant the unit in a copy of the DAC
    progress(f"planting a {PLANTED_ERROR:.0%} error in unit {PLANTED_UNIT} of subcircuit dac")
    planted = folder / "planted.spice"
    planted.write_text(planted_copy(text, PLANTED_UNIT, 1 + PLANTED_ERROR, PLANTED_NAME))
    lines = logical_lines(text)

    # simulate both DACs in one run
    raw = folder / "dac_recovery.raw"
    raw.unlink(missing_ok=True)
    (folder / "dac_recovery.sp").write_text(
        deck(os.environ["SIGNOFF_HEADER"], netlist, planted, ports(lines, "dac"),
             vdd, vddd, raw.name))
    progress(f"simulating both DACs at {os.environ.get('SIGNOFF_CORNER', '?')}")
    returncode, seconds = run_ngspice(folder, "dac_recovery.sp")
    log = (folder / "ngspice.log").read_text(errors="replace")
    if returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", log):
        raise BenchError(f"ngspice failed (exit {returncode}); see {folder / 'ngspice.log'}")
    progress(f"simulated in {seconds:.1f} s of CPU")

    # print the figures once all are known
    results = figures(rawfile.read(raw), vddd)
    for name, value in results.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
    for name, value in results.items():
        print(f"{name} = {value:.7g}")
    print(f"cpu_seconds = {seconds:.3g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, NetlistError, rawfile.RawFileError, KeyError, OSError) as error:
        print(f"dac_recovery bench failed: {error}", file=sys.stderr)
        sys.exit(1)
