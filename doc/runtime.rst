Run time of the whole-circuit bench
===================================

The modulator bench runs the whole circuit on transistors for 275 cycles at each corner, so it
sets the length of CI. CI may run on two cores within 120 minutes, so the four corners together
must stay near 110 CPU-minutes, which is 6 s of CPU a cycle. Nearly all of it is the evaluation
of the kit's PSP devices, each of which costs the same at every Newton iteration whatever it
does, so the cost of a cycle is the number of MOS devices times the Newton iterations a cycle.
The bench prints both counts beside its seconds a cycle (``timepoints_per_cycle``,
``rejected_per_cycle``, ``iterations_per_cycle``, ``seconds_per_cycle``), and reports its
progress every 16 cycles while it runs.

Where the time went
-------------------

The first whole circuit held 1081 MOS devices. Its timepoints fell mostly at the clock edges,
and the transistor clock generator caused most of the rejected ones. The runs below are 10-cycle
runs at tt from the bench's deck, on one thread (CPU seconds are from a loaded machine unless
noted).

.. list-table::
   :header-rows: 1

   * - Run
     - MOS
     - Accepted a cycle
     - Rejected a cycle
     - Iterations a cycle
     - CPU a cycle
   * - First cut, as landed
     - 1081
     - 255
     - 83
     - 1465
     - 15.4 s (13.3 s in an 18-cycle run on a quieter machine)
   * - First cut with ideal phase sources in place of the clock generator (measurement only)
     - 981
     - 213
     - 27
     - 900
     - 5.7 s
   * - First cut with the 38-device clock generator
     - 1019
     - 219
     - 60
     - 1196
     - 14.3 s (loaded)
   * - As above, trapezoidal integration
     - 1019
     - 159
     - 34
     - 964
     - 11.2 s (loaded)
   * - As above, Gear, with breakpoints every 0.25 ns across the strobe window
     - 1019
     - 320
     - 50
     - 1305
     -
   * - Reworked blocks, 275 cycles (fast mode, tt)
     - 836
     - 261
     - 53
     - 1153
     - 6.95 s (loaded)
   * - Two-latch resonator, ota1 recompensated, KLU, 275 cycles, four corners side by side
     - 848
     - 260
     - 52
     - 1148
     - 8.0 s
   * - As above, 40 cycles, idle machine
     - 848
     - 268
     - 55
     - 1188
     - 9.3 s
   * - As above, 40 cycles, beside the next row
     - 848
     - 268
     - 55
     - 1188
     - 9.2 s
   * - DAC controls' complements from the logic, 40 cycles
     - 776
     - 267
     - 53
     - 1166
     - 8.2 s
   * - 14-device comparators (not kept), 40 cycles, beside the same design with 19
     - 773
     - 268
     - 51
     - 1166
     - 8.1 s (9.1 s)
   * - Complement controls and the resonator's two timings, 275 cycles, four corners side by
       side (tt)
     - 792
     - 263
     - 54
     - 1160
     - 8.0 s
   * - As above with xtrtol 28 and breakpoints across both clock edges, 275 cycles, four corners
       beside eight other runs (tt)
     - 792
     - 248
     - 9
     - 933
     - 6.1 s
   * - The same runs in the fresh-clone CI run, four corners side by side (tt)
     - 792
     - 248
     - 9
     - 933
     - 4.85 s
   * - The same deck in the next fresh-clone CI run (tt)
     - 792
     - 248
     - 9
     - 933
     - 6.91 s
   * - The same deck at tt alone on the otherwise idle machine
     - 792
     - 248
     - 9
     - 933
     - 5.36 s

In the first cut, the rising clock edge took 81 timepoints, the strobe 29 and the falling edge 77,
and the rest of the cycle one a nanosecond (the bench's 1 ns maximum step). With ideal phases
the edges took 58, 37 and 53, and the rejected timepoints fell from 83 to 27, so most of the
excess came from the clock generator's chains of delayed edges. The reworked clock generator has
38 devices in place of 100, the DAC 226 in place of 298 (no buffer chains), and the flash 300 in
place of 405.

The DAC now takes each control's complement from the sequencer in place of one inverter per
control, which saved 72 devices and 11% of the time. Parking the bottom plates on vcm through
their reference switches and the rails, which would have saved another 72, left a swapped
element up to 19% of a unit off at ss_cold (see the design-failure notes). Comparators of 14
devices saved another 11%, but their offset at w rose from 5.0 to 5.6 mV against the 6 mV
limit, so they were not kept.

Solver settings
---------------

The bench runs with reltol 1e-3, an XSPICE truncation tolerance of 28, 10 Gohm from every node to
ground, 40 iterations a timepoint and a 1 ns maximum step, against the block benches' reltol
1e-4. Trapezoidal integration would save a fifth of the iterations, but over the first 10 cycles
it decided a code 2 LSB away from a run at reltol 1e-4 and a 0.1 ns maximum step, with w within
0.7 mV of that run's, because the latches' decisions suffered: it is not used.
``make solver-check`` runs 10 cycles with the bench's settings and with reltol 1e-4 and a 0.1 ns
maximum step, and prints the largest change of the flash input at a strobe. On the design with
the two-latch resonator and before ota1's last compensation change, it printed 0.033 mV, against
the 0.5 mV allowed. The same check with a 2 ns maximum step printed 0.068 mV, but saved only 6%
of the timepoints and 2% of the Newton iterations (256 accepted and 1179 iterations a cycle
against 271 and 1205 in the same 10-cycle runs), so the bench keeps its 1 ns step.

A looser truncation tolerance passed the solver check, but the long runs needed more breakpoints. In 10-cycle runs
at tt on the design before the resonator's two timings, xtrtol 14, 28 and 50 gave 228, 193 and
174 accepted timepoints and 1016, 846 and 800 iterations a cycle, against 275 and 1224 at 7, and
moved the flash input by 0.033, 0.134 and 0.335 mV. With xtrtol 28 the whole design took 5.6 to
6.2 s a cycle in 40-cycle runs at the four corners side by side, but of the four 275-cycle runs
the tt and ss_hot ones stopped with a timestep too small 26.0 and 26.4 ns after a rising edge
(cycles 101 and 123, while phi2 rises), the ss_cold one lost a co-simulation event in cycle 154,
and only ff_hot finished (5.1 s a cycle). With xtrtol 14 the tt run stopped 1.07 ns after the
rising edge of cycle 55. Each stop fell where a clock edge starts inside a long step, as the
strobe's stops had before its breakpoints. With breakpoints every 0.25 ns from 0.25 to 1.75 ns
and from 24.75 to 27.5 ns after each rising edge as well, all four 275-cycle runs at xtrtol 28
finished, with every control matching the ring mapping, and took 892 to 976 iterations a cycle
against 1105 to 1195 at xtrtol 7 (20% fewer), so the bench now runs that way.

The bench asks ngspice for KLU in place of its default sparse solver. Both solve the same
matrix, and in two 10-cycle runs started together at tt KLU took 10.5 s a cycle against 12.3 s
with the same timepoints and iterations. The solver check with KLU printed 0.038 mV.

The extracted DAC
-----------------

Since the DAC is drawn, the bench simulates the netlist that signoff extracts from its layout,
with capacitance only (1138 wiring capacitors). The first extraction kept every finger of the
multi-finger switches as a device of its own, 180 MOS devices against the schematic's 154. A
275-cycle run at tt, alone on the machine after its first minute, took 6.18 s a cycle with the
same iterations as before (925 a cycle against 933). Two 40-cycle runs started together, one
with the extracted DAC and one with the schematic DAC of the previous release, took 281 s and
264 s with the same iterations, 6.4% more for the extracted DAC, and a third 24-cycle run with
all the wiring capacitors removed cost as much as the extracted one (173.6 s against 172.0 s).
The cost was the 26 extra devices, not the wiring. Every switch of the DAC now has one finger
in the schematic and the layout, the extraction has 154 devices, and in 24-cycle runs started
together the extracted DAC took 157.6 s (22696 iterations) against 169.7 s (23070 iterations)
for the schematic DAC of the previous release. Run one after the other on the otherwise idle
machine, the same two 24-cycle decks took 127.2 s and 132.5 s.

Where it stands
---------------

With the extracted DAC, the comparators' 4u/2u latch NMOS and the strobe window taken on to
15 ns, the bench needs 1003 iterations a cycle at tt and 1002 to 1066 at the other corners. In
the fresh-clone CI run of 2026-12-23 on this release, with the four corners side by side on 8
cores, the 275-cycle runs took 4.64 to 5.09 s a cycle (1276 to 1399 s of CPU each, 89
CPU-minutes for the four), and the whole CI run 24.3 minutes and 150 CPU-minutes (the user and
system time of ``.ci/run`` under ``/usr/bin/time``). The integrator_step bench, which steps
each integrator to full scale in three transients, took 3.2 to 3.8 minutes a corner in that
run. A second fresh-clone CI run that day, on the same design with a bench comment changed,
gave the same figures and took 5.12 to 5.48 s a cycle (1407 to 1507 s each, 96 CPU-minutes for
the four), 26.0 minutes and 161 CPU-minutes in all. The machine's speed varies: a CI run of an
earlier design on 2026-12-21 took 6.19 to 6.57 s a cycle, 1.20 times the slowest of the second
run. At that speed the whole CI run would take about 193 CPU-minutes, about 97 minutes on two
cores against the 120 allowed if the runs share both cores evenly; the four whole-circuit runs
alone would take about 115 CPU-minutes, about 30 minutes each. The steps that got it there: the
38-device clock generator, the DAC without buffer chains and the smaller flash (1081 to 836
devices, 1465 to 1153 iterations a cycle), KLU (about 15%), the DAC's complement controls (11%),
the truncation tolerance of 28 with breakpoints across both clock edges (20% fewer iterations),
and one finger for every DAC switch (the extracted netlist keeps 154 devices). Not kept: a 2 ns
maximum step (2% fewer iterations), 14-device comparators (11%, for their offset), and the
looser tolerances without the clock-edge breakpoints (runs stopped).
