# vernotch

vernotch is a second-order sigma-delta modulator for the monitor ADC of an optical-transceiver
chip, on IHP SG13G2 sg13_lv devices, for 1.08 to 1.32 V and -40 to 85 C. Its noise transfer
function is (z-1)^2 (z+1)/z^3: two switched-capacitor integrators give the poles at DC, and a
resonator whose integrating capacitor is reconnected inverted every cycle gives the zero at fs/2.
A 15-comparator flash quantises to 16 levels. The feedback DAC has sixteen cap_cmim units, a spare
and a reference. One unit at a time is replaced by the spare and chopped against the reference at
fs/2, so its mismatch lands in the notch, where the calibration sequencer measures it and a table
corrects the output codes. The technique follows "On-line Calibration and Digital Correction of
Multi-bit Sigma-Delta Modulators" (Fornasari, Malcovati, Maloberti), sections 2 and 3.

Fast mode runs at 20 MHz and OSR 16; slow mode (osr32 high) at 10 MHz and OSR 32 with the OTA
bias halved.

```
            +--------------------- feedforward of u ----------------------+
            |                                                             v
 u --+--> [integrator1] --I1--+--> [integrator2] --I2--> [summer] --w--> [flash] --therm--> [sequencer]
     |        ^               +--> [resonator]   --R---->    ^              15 comparators      |  |
     |        |               +--------------- I1 -----------+                                  |  |
     |      [dac] <------------------ element_up / element_down (ring, chop) -----------------+  |
     |     16 units, spare, reference                                 unit table (20-bit words) <-+
  [bias] [clockgen] [bootstrap switches]
```

## Results

Every figure names the run that made it, and every one is from the schematic (no block is drawn
yet). "Sign-off run" is `signoff run signoff/vernotch.toml` in a fresh clone on 2026-12-20, which
was stopped before the whole-circuit runs finished; its block benches had all completed. Rows that
are not met or not built yet are in `signoff/pending`, with their reasons.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit | Run |
|---|---|---|---|---|---|---|
| OTA DC gain, worst of three, osr32 low / high (dB) | 69.0 / 70.1 | 69.8 / 73.9 | 65.5 / 68.9 | **56.6** / 61.9 | at least 60 | sign-off run, ota bench |
| Phase margin, differential loop, worst (deg) | 69.8 | 64.6 | 66.6 | 65.9 | at least 60 | sign-off run, ota bench |
| Phase margin, common-mode loop, worst (deg) | 62.4 | 66.6 | 65.0 | 60.3 | at least 45 | sign-off run, ota bench |
| Integrator settling to 0.1%, worst of three (ns) | 18.2 | **23.2** | **21.3** | 11.8 | at most 20 | sign-off run, integrator_step bench |
| Start-up common-mode error, osr32 low / high (mV) | 25.5 / 33.8 | **530** / **530** | **529** / **530** | 37.3 / 29.0 | at most 50 | sign-off run, startup bench |
| Comparator offset sigma at w, 30 samples (mV) | 3.49 | | | | at most 6 | sign-off run, comparator bench |

Figures in bold miss their limit and are on the pending list.

The whole circuit on transistors, with the sequencer in d_cosim, has not yet finished the 275
cycles that give sndr_db and cal_ratio at any corner. What the shorter runs of the modulator bench
(`VERNOTCH_CYCLES=N signoff sim signoff/vernotch.toml modulator --corner C`) showed:

| Corner | Cycles | Result |
|---|---|---|
| tt | 130 | completed; 18.5 s a cycle; power 1.76 mW (vdda and vddd, cycles 16 to 129); codes equal the ideal loop's for the first 8 cycles and stay within 2 codes of them after; integrator outputs within 0.55 V differential |
| tt | 275 (CI run) | stopped by ngspice with a timestep too small at cycle 84, before the input bridge got two levels |
| ff_hot | 130 | stopped by ngspice with a timestep too small at cycle 95 |
| ss_cold, ss_hot | 40 | completed; ota2's output common mode sits at the rail for 15 to 25 cycles after power-up and the codes then swing between 0 and 15 |

The real-number model, the DAC layout and the sequencer's own bench and flow are not built yet.

## Use

You need the machine's own tools: ngspice 45 with its Icarus bridge (d_cosim, ivlng), Icarus
Verilog, GNU make, Python 3.11 and `signoff`, the project's sign-off command. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on
the pending list. The Python packages (numpy, scipy, pytest) are installed by the commands below.

| Command | What it does |
|---|---|
| `make typ MODE=fast` | The whole modulator on transistors at the typical corner in fast mode, with the sequencer in d_cosim |
| `make check` | Builds the sequencer, runs the Python tests (`python3 -m pytest tests`), then `signoff run` on every configuration in `signoff/` |
| `make corners` | The block benches at every corner |
| `make mc` | The comparator's offset over 30 mismatch samples |

CI (`.ci/run`) installs what it needs and calls `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a file |
| `benches/` | ngspice decks and the sequencer's d_cosim wrapper |
| `rtl/` | The calibration sequencer |
| `vernotch/` | Python: ideal loop, spectrum and SNDR, demodulator, correction, the whole-modulator bench |
| `signoff/` | The configuration, the copied limits and the pending list |
| `tests/` | Python tests and the sequencer replay harness; their inputs are made in the tests themselves |
| `doc/` | Datasheet, design review table, design-failure notes |
