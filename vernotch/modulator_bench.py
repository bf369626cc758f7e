"""Whole-modulator bench on transistors"""

import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from . import calibration, cosim, loop, rawfile, spectrum
from . import netlist as dacnet

ROOT = Path(__file__).resolve().parents[1]
PARENTS = ["integrator1", "integrator2", "resonator", "flash", "vernotch"]
FULL_SCALE = 0.70
INPUT_COMMON_MODE = 0.55
SOURCE_OHMS = 1000
REFERENCE_OHMS = 10
CLOCK_OHMS = 50
RECORD = 256
SIGNAL_BIN = 3
SETTLE = 16
WINDOW = 256
PLANTED_ELEMENT = 0
PLANTED_ERROR = 0.10
CAL_START = SETTLE - 1
HOLDOFF = 2
FIRST_SAMPLE = CAL_START + HOLDOFF
STATE_NODES = ("i1p", "i1n", "i2p", "i2n", "rp", "rn")
CONTROLS = ("up", "dn", "upb", "dnb")
# The whole circuit at the block benches' reltol runs about 80 s a cycle, too slow for CI, so it
# runs with these settings; vernotch/solver_check.py holds them against an exact run. KLU solves
# the same matrix as ngspice's default sparse solver about 15% faster here.
SOLVER = os.environ.get("VERNOTCH_SOLVER", "reltol=1e-3 xtrtol=28 rshunt=1e10 itl4=40 klu")
MAX_STEP = os.environ.get("VERNOTCH_MAX_STEP", "1n")
# step windows after each rising clock edge: first instant, count and spacing, in seconds
STEP_WINDOWS = ((0.25e-9, 7, 0.25e-9), (2e-9, 27, 0.5e-9), (24.75e-9, 12, 0.25e-9))
# clock delay of the flip-flops that hand the decisions to the sequencer, after phi1 rises;
# the DAC recovery bench moves its unit at the same instant
HANDOVER_DELAY = "15n"
STATISTICS = {"timepoints": "Accepted timepoints", "rejected": "Rejected timepoints",
              "iterations": "Transient iterations"}


class BenchError(RuntimeError):
    """The bench could not produce its figures."""


def progress(message):
    print(f"modulator: {message}", file=sys.stderr, flush=True)


def plant(netlist, element=PLANTED_ELEMENT, factor=1 + PLANTED_ERROR):
    """Scale both halves of one DAC element in a copy of the netlist."""
    try:
        return dacnet.planted_in_place(netlist, element, factor)
    except dacnet.NetlistError as error:
        raise BenchError(f"DAC element {element}: {error}") from error


class Stimulus:
    """Clock, reset, calibration enable and the tone, on one time base."""

    # The input sampling switches conduct while the supplies come up, so the tone starts near zero
    # (a 0.03 FS kick, clear of every threshold) to keep integrator 1 in range from the first cycle.
    def __init__(self, cycles, period, amplitude_dbfs=-3.0, phase=0.05):
        self.cycles = cycles
        self.period = period
        self.amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
        self.frequency = SIGNAL_BIN / (RECORD * period)
        self.phase = phase

    def edge(self, cycle):
        """Time of the rising clock edge that starts a cycle; cycle 0 starts half a period in."""
        return self.period / 2 + cycle * self.period

    def differential(self, times):
        return self.amplitude * np.sin(2 * np.pi * self.frequency * (np.asarray(times) - self.edge(0)) + self.phase)

    def ideal_inputs(self):
        """Input in full-scale units at the end of phi2 and of phi1 of every cycle, and before cycle 0."""
        ends = self.edge(np.arange(self.cycles) + 1)
        return (self.differential(ends) / FULL_SCALE, self.differential(ends - self.period / 2) / FULL_SCALE,
                float(self.differential(self.edge(0))) / FULL_SCALE)

    def stop(self):
        return self.edge(self.cycles) + 1e-9


def deck(stimulus, vdd, vddd, header, netlist, raw):
    period = stimulus.period
    degrees = np.degrees(stimulus.phase - 2 * np.pi * stimulus.frequency * stimulus.edge(0))
    half = stimulus.amplitude / 2
    therm = " ".join(f"t{k}" for k in range(15))
    therm_down = " ".join(f"t{k}" for k in reversed(range(15)))
    handover = "\n".join(f"aflop{k} d_raw_t{k} d_handover NULL NULL d_t{k} NULL handover_flop" for k in range(15))
    controls = " ".join(f"{name}{k}" for name in CONTROLS for k in range(18))
    outputs = [*(f"{name}{k}" for name in CONTROLS for k in reversed(range(18))), "chop",
               *(f"unit{k}" for k in reversed(range(5))), *(f"table{k}" for k in reversed(range(20))),
               *(f"index{k}" for k in reversed(range(5))), "table_valid"]
    instants = [start + k * step for start, count, step in STEP_WINDOWS for k in range(count)]
    breakpoints = " ".join(["0 0"] + [f"{instant:.5g} {(k % 2) * 1e-3:g}" for k, instant in enumerate(instants)] +
                           [f"{period:.6g} 0"])
    release = stimulus.edge(0) + period / 4
    enable = stimulus.edge(CAL_START) + period / 4
    includes = "\n".join(f".include {ROOT}/cells/{name}.sp" for name in PARENTS)
    saved = " ".join([f"v(t{k})" for k in range(15)] + [f"v({name})" for name in outputs] +
                     ["v(clk)", "v(phi1)", "v(xdut.strobe)", "vdda#branch", "vddd#branch",
                      *(f"v(xdut.{node})" for node in STATE_NODES), "v(xdut.wp)", "v(xdut.wn)"])
    return f"""vernotch whole modulator
.include {header}
{".option " + SOLVER if SOLVER else ""}
.include {netlist}
{includes}

* supplies and references from the bench
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vrefp_source refp_source 0 0.9
rrefp refp_source vrefp {REFERENCE_OHMS}
vrefn_source refn_source 0 0.2
rrefn refn_source vrefn {REFERENCE_OHMS}
vcm_source cm_source 0 0.55
rcm cm_source vcm {REFERENCE_OHMS}

* tone through the source impedance
vinp_source inp_source 0 sin({INPUT_COMMON_MODE} {half:.6g} {stimulus.frequency:.9g} 0 0 {degrees:.6f})
rinp inp_source inp {SOURCE_OHMS}
vinn_source inn_source 0 sin({INPUT_COMMON_MODE} {half:.6g} {stimulus.frequency:.9g} 0 0 {degrees + 180:.6f})
rinn inn_source inn {SOURCE_OHMS}

* step breakpoints across the clock edges and the strobe window
* The kit's PSP model has no Newton limiting, and ngspice starts each retry of a failed step from
* the failed iterate for such a model, so a latch or a clock edge that switches inside one long
* step can send the solution to NaN for good. Breakpoints every 0.25 ns through both clock edges
* and every 0.5 ns from 2 to 15 ns after each rising edge keep the steps short wherever that can
* happen.
vsteps steps 0 pwl({breakpoints}) r=0 td={stimulus.edge(0) - 100e-12:.6g}
rsteps steps 0 1meg

* clock, reset, calibration, fast mode
vclk clk_source 0 pulse(0 {vddd} {stimulus.edge(0) - 100e-12:.6g} 200p 200p {period / 2 - 200e-12:.6g} {period:.6g})
rclk clk_source clk {CLOCK_OHMS}
vreset rst_n 0 pwl(0 0 {release:.6g} 0 {release + 200e-12:.6g} {vddd})
vcalibrate cal_en 0 pwl(0 0 {enable:.6g} 0 {enable + 200e-12:.6g} {vddd})
vmode osr32 0 0

xdut vdda vddd 0 inp inn vrefp vrefn vcm clk osr32 phi1 {therm} {controls} vernotch

* sequencer through Verilator behind bridges, clocked by phi1
ainputs [phi1 rst_n cal_en {therm_down}] [d_clk d_rst_n d_cal_en {" ".join("d_raw_" + n for n in therm_down.split())}] to_logic
* One threshold, so that no input is ever unknown: an unknown edge on a flip-flop's clock or
* data leaves its output unknown, which the two-state Verilator model ignores.
.model to_logic adc_bridge in_low={0.5 * vddd:.4g} in_high={0.5 * vddd:.4g} rise_delay=50p fall_delay=50p

* decisions handed to the sequencer 16 ns after phi1 rises
* Flip-flops clocked 15 ns after phi1, with XSPICE's 1 ns output delay, hand the decisions over
* at one instant, once the slowest comparator has settled (its output crossed mid-rail 14.1 ns
* after phi1 rose at ss_cold in the CI run of 2026-12-22) and about 8 ns before phi1 falls, so
* the DAC is set in phi1 as in silicon while its bottom plates sit on vcm.
alate d_clk d_handover late
.model late d_buffer(rise_delay={HANDOVER_DELAY} fall_delay=1n)
{handover}
.model handover_flop d_dff(clk_delay=10p)
asequencer [d_clk d_rst_n d_cal_en {" ".join("d_" + n for n in therm_down.split())}] [{" ".join("d_" + n for n in outputs)}] sequencer
* d_cosim cuts the timestep when the model answers later in the step than its delay, and then
* drops the inputs still queued in that step, which the model never sees. A delay longer than
* the 1 ns maximum step never cuts it. The sequencer's state still changes inside phi1, long
* after phi2e has fallen.
.model sequencer d_cosim simulation="./sequencer.so" delay=1.2n
* The bridge drives the DAC controls directly: a 1 kohm output cell into a switch gate and its
* wire, about 5 fF, adds 5 ps to the 100 ps edge, and 72 nodes to every Newton iteration.
aoutputs [{" ".join("d_" + n for n in outputs)}] [{" ".join(outputs)}] to_levels
.model to_levels dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

.control
save {saved}
tran 0.1n {stimulus.stop():.6g} 0 {MAX_STEP} uic
rusage all
write {raw}
.endc
.end
"""


def levels(vectors, instants, name, vddd):
    """A logic node read as 0 or 1 at each instant."""
    return (np.interp(instants, vectors["time"], vectors[f"v({name})"]) > vddd / 2).astype(int)


def differential(vectors, instants, positive, negative):
    """A differential pair of the circuit at each instant."""
    return np.interp(instants, vectors["time"], vectors[f"v(xdut.{positive})"] - vectors[f"v(xdut.{negative})"])


def sample(vectors, stimulus, vddd):
    """Codes, chop bits, units and table writes, read 1 ns before each cycle's closing edge."""
    times = vectors["time"]
    instants = stimulus.edge(np.arange(stimulus.cycles) + 1) - 1e-9
    if times[-1] < instants[-1]:
        raise BenchError(f"the transient stopped at {times[-1]:.4g} s, before {instants[-1]:.4g} s")

    def bits(name):
        return levels(vectors, instants, name, vddd)

    codes = sum(bits(f"t{k}") for k in range(15))
    chops = bits("chop")
    units = sum(bits(f"unit{k}") << k for k in range(5))
    valid = bits("table_valid")
    words = sum(bits(f"table{k}") << k for k in range(20))
    indices = sum(bits(f"index{k}") << k for k in range(5))
    writes = [(cycle, int(indices[cycle]), calibration.table_lsb(words[cycle])) for cycle in np.flatnonzero(valid)]
    return codes, chops, units, writes


def flash_inputs(vectors, vddd):
    """Differential quantiser input w at each rising strobe edge."""
    times, strobe = vectors["time"], vectors["v(xdut.strobe)"]
    rising = np.flatnonzero((strobe[:-1] < vddd / 2) & (strobe[1:] >= vddd / 2))
    instants = times[rising] + (vddd / 2 - strobe[rising]) / (strobe[rising + 1] - strobe[rising]) * \
        (times[rising + 1] - times[rising])
    return np.interp(instants, times, vectors["v(xdut.wp)"] - vectors["v(xdut.wn)"])


def control_errors(vectors, stimulus, codes, units, chops, vddd):
    """Cycles whose DAC controls in phi2 differ from the ring mapping of that cycle's code, or whose
    complements are not the inverse of the controls."""
    instants = stimulus.edge(np.arange(1, stimulus.cycles) + 1) - stimulus.period / 4

    def read(name):
        return np.column_stack([levels(vectors, instants, f"{name}{k}", vddd) for k in range(loop.ELEMENTS)])

    up, down, up_b, down_b = (read(name) for name in CONTROLS)
    complementary = np.all((up + up_b == 1) & (down + down_b == 1), axis=1)
    return [cycle for cycle, held, inverse in zip(range(1, stimulus.cycles), up - down, complementary)
            if not inverse or not np.array_equal(held, loop.element_states(codes[cycle], units[cycle], chops[cycle]))]


def resonator_pole(vectors, stimulus, first):
    """k of R[n] = -k R[n-1] + b I1[n-1] + c, fitted to the states at the end of each phi2."""
    instants = stimulus.edge(np.arange(first, stimulus.cycles) + 1) - 1e-9
    integrator1 = differential(vectors, instants, "i1p", "i1n")
    resonator = differential(vectors, instants, "rp", "rn")
    terms = np.column_stack([-resonator[:-1], integrator1[:-1], np.ones(len(resonator) - 1)])
    fitted, *_ = np.linalg.lstsq(terms, resonator[1:], rcond=None)
    return float(fitted[0])


def peak_swings(vectors, stimulus, first):
    """Largest differential output of integrator 1, integrator 2 and the resonator, at the end of each phi2."""
    instants = stimulus.edge(np.arange(first, stimulus.cycles) + 1) - 1e-9
    return [float(np.abs(differential(vectors, instants, positive, negative)).max())
            for positive, negative in zip(STATE_NODES[::2], STATE_NODES[1::2])]


def statistics(log_text, cycles):
    """Timepoints, rejected timepoints and Newton iterations a cycle from ngspice's rusage."""
    found = {}
    for key, label in STATISTICS.items():
        match = re.search(rf"^{label}\s*=\s*(\d+)", log_text, re.MULTILINE)
        if not match:
            raise BenchError(f"ngspice's log has no '{label}' line")
        found[key] = int(match[1]) / cycles
    return found


def run_ngspice(folder, cycles):
    """Run the deck, passing on the sequencer's cycle count as progress; returns exit code and CPU seconds."""
    began = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log, \
            subprocess.Popen(["ngspice", "-b", "modulator.sp"], cwd=folder, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True, errors="replace") as run:
        for line in run.stdout:
            log.write(line)
            if match := re.match(r"sequencer cycle (\d+)", line):
                done = int(match[1])
                progress(f"{done} of {cycles} cycles, {(time.monotonic() - began) / done:.1f} s a cycle")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return run.returncode, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def leading_matches(first, second):
    differ = np.flatnonzero(np.asarray(first) != np.asarray(second))
    return int(differ[0]) if len(differ) else len(first)


def power(vectors, stimulus, vdd, vddd):
    times = vectors["time"]
    start = stimulus.edge(min(SETTLE, stimulus.cycles // 2))
    stop = stimulus.edge(stimulus.cycles - 1)
    inside = (times >= start) & (times <= stop)

    def average(current):
        return np.trapezoid(current[inside], times[inside]) / (times[inside][-1] - times[inside][0])

    return -(average(vectors["i(vdda)"]) * vdd + average(vectors["i(vddd)"]) * vddd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    # a short run (VERNOTCH_CYCLES=10) times the netlist before a long one
    parser.add_argument("--cycles", type=int, default=int(os.environ.get("VERNOTCH_CYCLES", FIRST_SAMPLE + WINDOW + 2)))
    options = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    stimulus = Stimulus(options.cycles, 50e-9)

    progress(f"planting a {PLANTED_ERROR:.0%} error in DAC element {PLANTED_ELEMENT}")
    netlist = folder / "planted.spice"
    netlist.write_text(plant(Path(os.environ["SIGNOFF_NETLIST"]).read_text()))

    progress("building the sequencer for d_cosim")
    cosim.build(folder, WINDOW, folder / "cosim.log")

    raw = folder / "modulator.raw"
    raw.unlink(missing_ok=True)
    (folder / "modulator.sp").write_text(deck(stimulus, vdd, vddd, os.environ["SIGNOFF_HEADER"], netlist, raw.name))
    progress(f"simulating {options.cycles} cycles at {os.environ.get('SIGNOFF_CORNER', '?')}")
    returncode, seconds = run_ngspice(folder, options.cycles)
    text = (folder / "ngspice.log").read_text(errors="replace")
    if returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b|timestep too small|aborted", text):
        raise BenchError(f"ngspice failed (exit {returncode}); see {folder / 'ngspice.log'}")
    progress(f"simulated in {seconds:.0f} s of CPU")
    solver = statistics(text, options.cycles)
    vectors = rawfile.read(raw)

    codes, chops, units, writes = sample(vectors, stimulus, vddd)
    inputs = flash_inputs(vectors, vddd)
    count = min(len(inputs), len(codes))
    np.savetxt(folder / "flash_inputs.txt", np.column_stack([inputs[:count], codes[:count]]), fmt=["%.7f", "%d"])
    summation, integrator, start = stimulus.ideal_inputs()
    errors = np.zeros(loop.ELEMENTS)
    errors[PLANTED_ELEMENT] = PLANTED_ERROR
    calibrating = np.arange(options.cycles) >= CAL_START
    ideal, _, ideal_chops, ideal_states, _ = loop.simulate(summation, integrator, start, errors, calibrating, WINDOW)

    print(f"seconds_per_cycle = {seconds / options.cycles:.4g}")
    for key, value in solver.items():
        print(f"{key}_per_cycle = {value:.1f}")
    print(f"matching_cycles = {leading_matches(codes, ideal)}")
    settled = min(SETTLE, options.cycles - 1)
    ideal_peaks = np.abs(ideal_states[settled:]).max(axis=0) * FULL_SCALE
    for name, peak, ideal_peak in zip(("i1", "i2", "r"), peak_swings(vectors, stimulus, settled), ideal_peaks):
        print(f"peak_{name}_v = {peak:.4f}")
        print(f"ideal_peak_{name}_v = {ideal_peak:.4f}")
    if not np.array_equal(chops, ideal_chops):
        raise BenchError("the sequencer's chop bit does not follow the ideal loop's")
    lost = control_errors(vectors, stimulus, codes, units, chops, vddd)
    if lost:
        raise BenchError(f"the DAC controls differ from the ring mapping of the code in {len(lost)} cycles, "
                         f"first in cycle {lost[0]}: the co-simulation lost an event")
    measured = slice(SETTLE, SETTLE + RECORD)
    if options.cycles >= SETTLE + RECORD:
        print(f"resonator_pole = {resonator_pole(vectors, stimulus, settled):.4f}")
        print(f"sndr_db = {spectrum.sndr(2 * codes[measured] - 15, SIGNAL_BIN, 16, RECORD):.3f}")
        print(f"ideal_sndr_db = {spectrum.sndr(2 * ideal[measured] - 15, SIGNAL_BIN, 16, RECORD):.3f}")
    print(f"power_mw = {power(vectors, stimulus, vdd, vddd) * 1e3:.4f}")
    if options.cycles >= FIRST_SAMPLE + WINDOW + 2:
        first = [entry for cycle, unit, entry in writes if unit == PLANTED_ELEMENT]
        if not first:
            raise BenchError("the sequencer wrote no table entry for the planted element")
        paired = slice(FIRST_SAMPLE - 1, FIRST_SAMPLE + WINDOW)
        calibration.check_entry(first[0], codes[paired], chops[paired], WINDOW)
        print(f"table_entry_lsb = {first[0]:.5f}")
        print(f"cal_ratio = {first[0] / PLANTED_ERROR:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, cosim.CosimError, calibration.CalibrationError, rawfile.RawFileError,
            spectrum.MeasurementError) as error:
        print(f"modulator bench failed: {error}", file=sys.stderr)
        sys.exit(1)
