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
     |      [dac] <------------------ element controls and complements (ring, chop) ----------+  |
     |     16 units, spare, reference                                 unit table (20-bit words) <-+
  [bias] [clockgen] [bootstrap switches]
```

## Results

The DAC is drawn, and every bench that holds it simulates its extracted netlist; the other
blocks are schematics. Every figure names the run that made it. The block figures come from the
fresh-clone `.ci/run` of 2026-12-23 on this release, which runs every bench at every corner.
Rows that are not met or not built yet are in `signoff/pending`, with their reasons.

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| OTA DC gain, worst of three, both bias settings (dB) | 66.7 | 66.0 | 62.8 | 65.0 | at least 60 |
| Phase margin, each loop broken alone in each clock phase, worst (deg) | 67.2 | 73.4 | 70.7 | 62.1 | at least 60 |
| Common-mode phase margin, worst (deg) | 54.4 | 61.3 | 55.3 | 54.0 | at least 45 |
| Integrator settling to 0.1%, worst of nine full-scale steps (ns) | 13.1 | 18.8 | 18.7 | 14.5 | at most 20 |
| Integrator transfer against the ideal charge (%) | 0.32 | 0.29 | 0.17 | 0.12 | at most 0.5 |
| Resonator swap on the block | 0.994 | 0.993 | 0.995 | 1.003 | 0.9 to 1.1 |
| Start-up common-mode error, worst of both settings (mV) | 21.3 | 24.4 | 16.2 | 28.0 | at most 50 |
| Summation weights c1 / c2 (c3 equals c2) | 0.9998 / 0.2506 | 1.0008 / 0.2508 | 1.0002 / 0.2507 | 0.9999 / 0.2507 | within 1% |
| Flash threshold error, worst of top, middle, bottom (LSB) | 0.039 | 0.070 | 0.133 | 0.008 | within 0.15 |
| Clock gaps, rising / falling edge (ns) | 0.211 / 0.131 | 0.290 / 0.197 | 0.233 / 0.145 | 0.153 / 0.082 | at least 0 |
| Bootstrap on-resistance (ohm) | 89 | 131 | 134 | 76 | at most 300 |
| Bootstrap device voltage, worst (V) | 1.330 | 1.414 | 1.325 | 1.393 | at most 1.5 |
| Sampled input, deviation from a line (ppm) | 0.6 | 2.2 | 1.2 | 20.0 | at most 30 |
| DAC controls after phi2e (ns) | 1.57 | 2.12 | 2.01 | 1.29 | at least 0 |

Mismatch over 30 fixed-seed samples: the comparator's offset at w has a sigma of 3.83 mV at
tt, 2.74 mV at ss_cold, 3.13 mV at ss_hot and 5.46 mV at ff_hot (limit 6 mV at each corner), and
unit 0's charge over the reference's a sigma of 0.11% at tt (limit 0.2%). The
crossings of the ranges are in "Crossings of the specification's ranges" in doc/.

The whole circuit on transistors, with the extracted DAC and the sequencer in d_cosim, 275
cycles in fast mode, from the same CI run (8 cores, the four corners side by side):

| Figure | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| sndr_db, OSR 16, planted 10% unit error | 47.6 | 58.6 | 47.0 | 56.7 | at least 40 (44 at tt) |
| The ideal loop for the same stimulus (dB) | 63.4 | 63.4 | 63.4 | 63.4 | |
| cal_ratio | 0.9738 | 0.9460 | 0.9569 | 1.0005 | 0.8 to 1.2 |
| Resonator pole k | 0.9951 | 0.9960 | 0.9943 | 1.0034 | 0.99 to 1.01 |
| Power, vdda and vddd (mW) | 3.0958 | 1.7200 | 2.3893 | 4.9128 | at most 3.2 at tt |
| CPU a cycle (s) | 4.64 | 5.09 | 4.79 | 4.87 | 6 at tt |
| Newton iterations a cycle | 1003 | 1066 | 1022 | 1002 | |

The CPU figures vary with the machine's speed: a second fresh-clone CI run on 2026-12-23 gave
the same figures at 5.12 to 5.48 s a cycle, and a CI run of an earlier design on 2026-12-21 took
6.19 to 6.57 s a cycle. The bench places breakpoints from 2 to 15 ns after each rising edge,
where the comparators decide ("Breakpoints across the strobe and the clock edges" in the plan
changes), and needs 1003 iterations a cycle at tt.

The sequencer's power is not in these figures yet (it needs the sequencer's flow). Over 256
cycles even the ideal loop's SNDR scatters from 47 to 73 dB with the tone's phase (an earlier
design with the schematic DAC read 62.1 dB at tt and 47.2 dB at ss_cold), so these are
functional figures; the specification's SNDR rows are judged on the real-number model, which is
not built yet, and neither are the sequencer's own bench and flow.

## DAC layout

![DAC layout](doc/dac_layout.png)

The feedback DAC is drawn by `layout/dac.py` (`make layout` writes `build/gds/dac.gds`) and
signed off on its own by `signoff run signoff/dac.toml`: zero DRC errors in the kit's deck, an
LVS match, and the extracted netlist in every bench that holds the DAC. It is 159.0 um by
148.4 um, 23,596 um2 with its supply rings and port stubs (dac.area_um2 in the CI run). The 36 unit halves fill a 6 x 6
common-centroid grid inside a ring of 28 dummies tied to vssa, each element's two halves
opposite each other about the centre, and every bottom plate reaches its switches through the
same wiring. The switches sit in two banks above and below the array, the top-plate switches
on the right and the reference rails on the left, inside a vssa and a vdda ring.

| Figure (extracted layout, CI run of 2026-12-21) | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| dac_recovery: a unit made 10% larger, its extra charge against the reference over 10% | 0.9940 | 0.9962 | 0.9945 | 0.9933 | 0.8 to 1.2 |

## Use

You need the machine's own tools: ngspice 45 with its co-simulation shims (d_cosim), Verilator
and g++ for the whole-circuit bench, Icarus Verilog, GNU make, Python 3.11 and `signoff`, the project's sign-off command. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is on
the pending list. The Python packages (numpy, scipy, pytest, klayout) are installed by the commands
below, and `make layout` needs `PDK_ROOT` to point at the kit.

| Command | What it does |
|---|---|
| `make layout` | Draws the DAC with the kit's PCells into `build/gds/dac.gds` |
| `make typ MODE=fast` | The whole modulator on transistors at the typical corner in fast mode, with the sequencer in d_cosim |
| `make check` | Builds the sequencer, runs the Python tests (`python3 -m pytest tests`), then `signoff run` on every configuration in `signoff/` |
| `make corners` | The block benches at every corner |
| `make mc` | The comparator's offset over 30 mismatch samples at each corner |
| `make crossings` | The block benches at the three crossings of the ranges ("Crossings of the specification's ranges") |
| `make solver-check` | The whole-circuit bench's solver settings against an exact run over 10 cycles |

CI (`.ci/run`) installs what it needs and calls `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a file |
| `benches/` | ngspice decks and the sequencer's d_cosim wrapper |
| `rtl/` | The calibration sequencer |
| `layout/` | The klayout.db script that draws the DAC |
| `vernotch/` | Python: ideal loop, spectrum and SNDR, demodulator, correction, the whole-modulator and DAC recovery benches, plots |
| `signoff/` | The configurations (the modulator, and the drawn DAC alone), the copied limits and the pending list |
| `tests/` | Python tests and the sequencer replay harness; `tests/cases/` holds their own inputs, `tests/faults/` the planted faults |
| `doc/` | Datasheet, design review table, design-failure notes |
