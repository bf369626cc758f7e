Design review
=============

The plan was reviewed before any circuit was designed. Each reviewer had only the specification
and the plan, worked concrete cases through it, and reported only faults that a case showed. The
table keeps each finding, the fix that went into the plan, and the test or run in this project
that covers it. Where the covering run is not built yet, the row says so, and the item is listed
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - The summation tracked in phi1 and the comparators latched in the next phi1, so the DAC
       acted a cycle late. The characteristic polynomial became z^4 - z^3 + 2z - 1, with poles
       at 1.27 and 1.15, and an ideal loop railed at 0.5 FS.
     - The summation tracks in phi2 and holds at its falling edge, the comparators latch early
       in phi1, and the DAC acts in the next phi2.
     - ``tests/test_loop.py`` (NTF impulse response 1, -1, -1, 1 and a DAC error that first
       moves the code one cycle later); the modulator bench's ``matching_cycles`` against the
       ideal loop and its ``sndr_db`` (rows main_function_typical and main_function).
   * - DR2
     - serious
     - The resonator's cap is flipped in phi1, and a summation that sampled in phi1 read -R,
       which reversed c3 and put a pole at 1.44.
     - The summation reads R at the end of phi2, before the flip.
     - Same as DR1. The model's no_overload row is not built yet.
   * - DR3
     - serious
     - With bottom-plate switches only, the DAC's charge sent in phi2 came back in phi1, the net
       feedback was zero and integrator 1 ran to the rail.
     - Each half has top-plate switches, to vcmi in phi1 and to its summing node in phi2.
     - The DAC charge bench (``benches/dac_charge.sp``), which integrates each element's
       charge over a whole cycle; the modulator bench.
   * - DR4
     - serious
     - A rectangular integrate-and-dump over 256 cycles scattered cal_ratio by 8.5% with the
       input's phase (minimum 0.78), and at N = 4096 the tone leaked 0.0013 LSB rms into each
       entry.
     - Triangular weighting over the N cycles.
     - ``tests/test_calibration.py`` (weight scale, factor of 2, swapped sign, undelayed chop,
       scatter over twelve phases, tone leakage, truncated stream); ``tests/test_sequencer_rtl.py``
       (RTL table words against the Python copy); row cal_recovery. The model_agreement and
       sndr_osr32 rows are not built yet.
   * - DR5
     - moderate
     - Ring positions 1 to 16 with "plus when k < t" made t = 0 and t = 1 equal and put the
       code 1 LSB low.
     - Positions k = 0..15 hold element (j + 1 + k) mod 17, plus when k < t, and k = 15 parked.
     - ``tests/test_loop.py`` (one parked element and the right sum for every j and t);
       ``tests/test_sequencer_rtl.py`` (RTL mapping against Python every cycle).
   * - DR6
     - serious
     - With the summation at 1/3, a 6 mV comparator offset was 0.225 LSB at w, and random
       thresholds spread the OSR 32 SNDR from 67.7 to 75.3 dB.
     - The offset row is referred to w, the summation loss is about 0.4 with the flash's gate
       load counted, and the comparator targets 3 mV at w.
     - The comparator bench, referred to w over 30 mismatch samples (row comparator_offset).
       The model's threshold draws are not built yet.
   * - DR7
     - serious
     - The thermal budget left out the DAC's 17 switching halves; with them kT/C alone was
       -82.8 dBFS at 85 C.
     - FS = 0.70 V, Cs = 1.7 pF, DAC halves of 113 fF, thermal budgeted at 85 C.
     - The model's .noise estimate is not built yet (rows sndr_osr32, sndr_osr16).
   * - DR8
     - serious
     - At ss_cold and ss_hot ota1's loop bandwidth fell to 0.76 of typical, and 0.1% settling
       took 21 to 22 ns against 20 ns.
     - ota1 is sized at typical for 300 MHz and 65 degrees with beta 0.30 counted.
     - ``benches/integrator_step.sp`` at every corner (row integrator_settling).
   * - DR9
     - moderate
     - The larger caps raised ota1 to about 1.6 mW and the total to 2.97 mW of 3.2 mW.
     - Power table redone; a1 = 0.5 is the lever if ota1 is over.
     - The modulator bench's ``power_mw`` at tt (row power_fast).
   * - DR10
     - moderate
     - About 900 transistors at 300 to 500 steps a cycle make a 288-cycle run take 25 to 45
       minutes a corner.
     - 16 settling cycles; a 10-cycle run is timed first; corners run side by side.
     - The modulator bench prints ``seconds_per_cycle``; the timing run is recorded in
       "Run time of the whole-circuit bench".
   * - DR11
     - moderate
     - Over 256 cycles the ideal loop's in-band SNDR scatters from 47 to 73 dB with the tone's
       phase, so bars of 56 and 50 dB would pass or fail by chance.
     - Bars of 44 dB at typical and 40 dB at every corner, with the ideal loop's figure printed
       beside.
     - The modulator bench prints ``ideal_sndr_db`` beside ``sndr_db``.
   * - DR12
     - moderate
     - The constant-gm current peaks at ff, 85 C and 1.08 V (about 1.86 times typical), where the
       Vdsat stacks are tightest, and that crossing is not a CI corner.
     - Named as a crossing to run before the corners close. The bias now holds the OTA pairs'
       gm rather than a resistor's, so its current spreads 2.35 times over the corners, not 2.7.
     - ``make crossings`` (``vernotch/crossings.py``) runs the block benches at that crossing
       and at the other two; the results are in "Crossings of the specification's ranges".

Second review of the plan
-------------------------

A second reading of the plan and the specification, with nothing simulated, found the cases
below. Each was run on the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - No bench measured the input path's distortion. A bootstrap that weakens near the input
       peaks at ss_cold would put a third harmonic on the sampling caps that the loop cannot
       suppress, while the model samples ideally and every row passes.
     - A bench sets integrator 1's input to nine static levels through the 1 kohm source and
       the bootstrapped switches, fits the charge sampled on the caps and the charge
       transferred, and prints the second- and third-order terms for the model.
     - ``benches/input_linearity.sp`` at every corner, rows input_sampled_third_order and
       input_sampled_linearity. The model that takes the terms is not built yet.
   * - R2
     - serious
     - The sequencer was clocked by clk, whose rising edge ends phi2 while phi2e still connects
       the DAC for 0.41 to 0.82 ns, so chop and the unit under test could change polarity on a
       connected element. A 1 ns d_cosim delay hid the race.
     - The sequencer is clocked by phi1, so its state changes only after phi2e has fallen.
     - Row dac_controls_after_phi2e (DAC charge bench, controls clocked from phi1 plus 0.3 ns):
       1.29 to 2.11 ns at the corners.
   * - R3
     - moderate
     - The power row's figure comes from vdda and vddd in the whole-circuit bench, where the
       sequencer runs in d_cosim and draws nothing, so the IP could exceed 3.2 mW unseen.
     - The routed sequencer's power at 20 MHz, with the activity of the same run, is to be
       added to the row's figure.
     - Not built yet (the sequencer's flow); listed as ``sequencer_power``.
   * - R4
     - moderate
     - A table word left the IP without an entry number, so a user could store every weight
       one place off.
     - The sequencer outputs table_index[4:0], valid with table_valid.
     - ``tests/test_sequencer_rtl.py`` (the index equals the entry written and the unit under
       test at that time).

Block reviews before the corners closed
---------------------------------------

The first whole-circuit runs and block simulations of the netlists showed the cases below.
Each was run on a block bench that fails on the earlier design, and is now a row.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - B1
     - serious
     - ota2's common mode latched at the rail after the supply ramp at ss_cold and ss_hot (530
       mV), because the sampling caps' bottom plates were shorted together in phi2 and left
       the summing nodes no common-mode path. The ota bench hid it with a 1 Gohm tie and an
       ideal sense level.
     - The bottom plates of integrator 2 and the resonator go to vcm in phi2, and the OTAs'
       common-mode correction is injected at the first-stage outputs so that it works with
       the pair cut off. The ota bench drives each OTA through its real switched network and
       the real summation.
     - Row startup in both bias settings; rows ota_stability and ota_cm_stability.
   * - B2
     - serious
     - The flash's thresholds sat at about 0.72 of their value (the top comparator 2.0 LSB
       early at tt), because the 15 comparators kicked the floating w away from the taps'
       common mode.
     - The taps are sampled with w and float through phi1 with matched capacitance, w's
       common mode is anchored on the summation caps, and w is reset to a ladder node.
     - Rows flash_threshold_top, flash_threshold_middle and flash_threshold_bottom (flash
       bench on the real ladder and summation).
   * - B3
     - serious
     - The DAC's controls could change while phi2e still connected it (as R2).
     - As R2.
     - As R2.
   * - B4
     - serious
     - The summation's and integrator 2's and the resonator's input switches were 48.5 kohm at
       ss_cold, so c1, c2 and c3 read 0.63, 0.34 and 0.23, and a2 and b 1.87 and 1.94.
     - The switches are sized at ss_cold, with the PMOS wells on the switched node where that
       helps.
     - Rows summation_weight_c1, summation_weight_c2, summation_weight_c3 (summation bench)
       and integrator_transfer (integrator_step bench, which prints a1, a2 and b).
   * - B5
     - serious
     - The bootstrap's kick device saw 1.54 V, and its discharge cascode 1.56 V, above the
       1.5 V that sg13_lv allows.
     - A larger boost capacitor, a held cascode source and a wider cascode.
     - Rows bootstrap_gate_source, bootstrap_gate_drain and bootstrap_drain_source at every
       corner; the planted fault ``tests/faults/bootstrap_cascode.patch`` puts the cascode
       back and must fail bootstrap_drain_source.
   * - B6
     - serious
     - The bias current spread 2.7 times over the corners, so integrator settling missed at
       ss_cold and ss_hot (23.2 ns) and ota1's gain at ff_hot (56.6 dB).
     - A PMOS beta multiplier at the input pairs' density, one identical unit to each OTA,
       and cascoded OTA stages.
     - Rows ota_gain and integrator_settling.
   * - B7
     - serious
     - The input path's linearity was not measured (as R1).
     - As R1.
     - As R1.
   * - B8
     - serious
     - The whole-circuit run at ff_hot railed every integrator (sndr_db 19.4), because the
       resonator's toggle flip-flop, clocked by phi2 and a phi2b made from phi2e, changed
       twice at each fall of phi2, so the caps never swapped.
     - The orientation is held in two latches on the two phases, read from the master in phi1
       and from the slave in phi2.
     - Row resonator_inversion (integrator_step bench, the output after a swap over the output
       before it, -0.998 at ff_hot before the fix), and the whole-circuit runs.
   * - B9
     - serious
     - The ota bench broke the three OTA loops at once, and they couple through the
       summation's held node, so it read 72.6 degrees for ota1 at ff_hot where ota1's loop,
       broken alone, has 56.2 degrees. The common-mode probes of integrator 2 and the
       resonator also shared one source.
     - The bench breaks each loop alone, with its own source, and ota1's nulling resistor and
       Miller caps were resized on the true figure.
     - Rows ota_stability and ota_cm_stability.
   * - B10
     - serious
     - The whole-circuit run stopped with a timestep too small at a strobe at tt and ff_hot.
       A Newton iterate went non-finite in a comparator's output latch, the kit's PSP model
       has no Newton limiting, and ngspice retried from the failed iterate.
     - Breakpoints every 0.5 ns across the strobe window keep the step short there.
     - The whole-circuit bench, which must finish 275 cycles at every corner in CI.
   * - B11
     - serious
     - With the resonator repaired, the whole-circuit run at ff_hot still read sndr_db 21.8: the
       co-simulated sequencer never saw a comparator's fall, and one DAC element stayed at plus
       for 44 cycles.
     - d_cosim gets a delay longer than the maximum step, so that it never cuts a step and drops
       queued inputs, flip-flops hand the decisions to the sequencer 16 ns into phi1, and the
       bench fails any run whose DAC controls differ from the ring mapping of the code.
     - The whole-circuit bench at every corner.
   * - B12
     - serious
     - Held in phi1, integrator 2 oscillated (364 mV peak-to-peak at tt). The unmeasured
       phase-1 loops had 2 to 53 degrees.
     - Nulling resistors of 6.5 and 14 squares, Miller caps resized, resonator swap controls
       widened.
     - Row ota_stability, in both phases.
   * - B13
     - serious
     - At ff_hot the comparator's offset at w had a sigma of 7.93 mV against 6 mV; the row
       had run at tt alone.
     - Resets of 1u/0.5u and a 4u/2u latch NMOS.
     - Row comparator_offset, at the four corners.
   * - B14
     - moderate
     - A full-scale resonator step took 21.6 ns at ss_hot: its flip switches' PMOS wells sat on
       plates at the other output and conducted beyond 0.5 V differential.
     - Wells on vcm.
     - Row integrator_settling, full-scale steps with the drawn DAC.

Review of the architecture changes
----------------------------------

The changes listed in "Changes to the plan" (the sequencer clocked by phi1, the new bias, the
cascoded OTAs, the integrators' common-mode paths and the resonator's latch pair, the summation
and flash common mode, the clock generator, the DAC drivers and the whole-circuit bench's
breakpoints) were reviewed against the specification by working cases on the netlists, with
block runs and whole-circuit runs of up to 275 cycles.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - A1
     - serious
     - The resonator inverts with a gain above one. Fitting R[n] = -k R[n-1] + b I1[n-1] to
       the whole circuit's states gives k = 1.022 at tt (275 cycles) and 1.03 at ss_cold and
       ff_hot, while integrator 2 fits 1.000. The noise transfer at fs/2 is then about 4(k - 1),
       so the planted error reaches the output 9 to 14% high and every table entry with it:
       cal_ratio reads 1.078 at tt, and over 24 tone phases it reaches 1.17 to 1.23 for k from
       1.022 to 1.033. The block bench reads 1.008 at tt and misses most of it. The error grows
       during phi1, scales as 1/C (1.015 with both caps doubled) and falls to 1.010 at ff_hot
       with the summation's R inputs on an ideal vcm.
     - Found in a whole-circuit run that saved the resonator's nodes: the summing nodes moved
       apart by about 3% of the output while the caps left them at the end of phi2, because the
       output-side gates and the summation's tracking gates injected signal-dependent charge
       first, and each summing node's own charge then joined the other side's cap. The
       summing-node side now opens on the early phases, the output side on the late ones, and
       the sampling cap's top plate on phi2. 40-cycle runs give an inversion of 0.994 (tt),
       0.995 (ss_cold), 0.999 (ss_hot) and 1.008 (ff_hot), with the phi2 transfer 0.999 to
       1.000; in the 275-cycle runs of the CI run the fitted pole is 0.994, 0.993, 0.996
       and 1.006 and cal_ratio 0.975 to 1.041. The growth during phi1 was the amplifier settling after the
       swap. Three earlier
       timing changes had made it worse: keeping the caps on the amplifier until phi2 falls
       (1.065 at ff_hot on the block, against 1.029), a first version of separate early and late
       controls for the two sides (1.047 at tt, 1.070 at ff_hot), and opening the summation's R-branch switches with phi2e (1.036 at ff_hot, and
       integrator_transfer 0.89%). Since then, opening only the output side late gave 0.989 at
       tt, and two variants with series switches on the summing-node side gave 0.976 and 0.982.
     - Row resonator_pole on the whole-circuit bench, 0.99 to 1.01, and resonator_swap on the
       block.
   * - A2
     - moderate
     - ota1's loop had 56 degrees at ff_hot in fast mode, against 60, once measured alone.
     - As B9.
     - Row ota_stability.
   * - A3
     - moderate
     - The whole-circuit run costs 8 to 10.6 s of CPU a cycle on a loaded machine, above the
       6 s that CI on two cores allows. The strobe-window breakpoints cost 9% of the iterations
       and end 9 ns after the edge, while at ss_cold the comparator outputs pass mid-rail 9.2
       to 10.6 ns after it; a 24-cycle ss_cold run without them finished with the same codes.
     - The DAC takes each control's complement from the logic (72 devices fewer, about 11% of
       the time), and the bench runs at a truncation tolerance of 28 with breakpoints across
       both clock edges (20% fewer iterations). Without those breakpoints, runs at that
       tolerance stopped while phi2 rose. The attempts are in "Run time of the whole-circuit
       bench".
     - The bench's seconds_per_cycle, timepoints_per_cycle and iterations_per_cycle.
   * - A4
     - minor
     - The datasheet lacked table_index and phi1, the plan changes named a 27-bit status word,
       the crossings record was missing, and the pending list still named rows that pass.
     - Documents brought up to date.
     - This record and "Crossings of the specification's ranges".
   * - A5
     - minor
     - Found while trying to remove the DAC's vcm gates: at ss_cold a control hand-over late in
       phi1 kicks a bottom plate through the switch overlaps, and the vcm gate leaves 0.15% of
       a unit of charge per swapped element (13.4 ns into phi1; under 1 ppm at tt). The error
       follows the code step, so it adds distortion of about 0.15% of an LSB per element
       moved, and the DAC charge bench, which moves its controls 0.3 ns into phi1, doesn't see
       it.
     - Not changed. The vcm gates stay as transmission gates sized at ss_cold.
     - Not covered by a row; for the model.

No fault was found in the sequencer's clocking (the element controls move about 0.4 ns into
phi1, at least 0.97 ns after phi2e has fallen, and the registered code has 2.6 ns of hold), the
bias (vcmi within 7 mV of its final value by the first calibrating cycle), the common-mode
feedback of the OTAs, the latch pair's ordering, the summation and flash (c1 within 0.3% at the
strobe at ss_cold, threshold errors under 0.04 LSB at ff_hot), the clock generator's gaps under
the top level's loads, or the DAC drivers.

Review of the drawn DAC
-----------------------

The drawn DAC was reviewed against the matching rules of the plan, on the GDS that
``make layout`` writes and on the netlist that signoff extracts from it.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Rule
     - How it is drawn
     - Covered by
   * - Point symmetry
     - The lower half of the layout is the upper half's cell turned 180 degrees about the array's
       centre, so each element's negative half sits at the point opposite its positive half.
     - ``tests/test_layout.py`` (test_halves_point_symmetric), which finds each half's MIM
       through its named bottom plate in the GDS and checks that the two centres add up to twice
       the array's centre. It runs in ``make test`` on every CI run.
   * - Equal wiring
     - Every bottom plate reaches its bank through two Via4 in its rim and one Metal4 track of
       the same length, and every bank group is the same cell. Every top plate has two TopVia2
       under a 2 um TopMetal2 strap that runs over the whole column.
     - ``tests/test_layout.py`` (test_bottom_plate_wiring_equal: the same area of each metal
       and the same count of each via on all 36 bottom-plate nets; test_top_plate_wiring_equal).
       The DAC charge bench on the extracted netlist at every corner prints each element
       against the reference.
   * - Dummies
     - 28 dummy units ring the array, with both plates on vssa through the Metal5 shield and a
       TopMetal1 ring.
     - ``tests/test_layout.py`` (test_dummies_tied_to_vssa); LVS, which drops them as shorted
       devices.
   * - Shielding
     - A Metal5 shield on vssa runs between all plates. The top plates of each side meet over
       the dummy row, whose plates are on vssa, and a Metal5 plate lies under the rest of the
       way to the top-plate switches. The bottom-plate tracks run under the plates, and no clock
       or control wire runs under a top-plate wire.
     - ``tests/test_layout.py`` (test_top_plate_wires_shielded_outside_array, and
       test_no_clock_wire_under_or_over_top_plates for the six phases on every metal). Inside
       the array the shield fills 0.49 um of each 0.975 um gap, the rest being its spacing to
       the plates, so the tracks see the straps through two 0.24 um slits per gap.

Two faults were found in the first runs of the extracted DAC.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 30 30

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - L1
     - moderate
     - The DAC charge bench left every element but the one measured with its switches open.
       On the extracted netlist the floating plates coupled charge through the wiring, and
       elements 0 and 15, at the ends of the banks, read 0.8% low against the reference.
     - Every element is driven in every cycle, as in the loop, and each element's swing is
       taken against a baseline cycle. See the design-failure notes.
     - The DAC charge bench; ``tests/test_dac_recovery.py`` (every element driven in the
       recovery bench's deck).
   * - L2
     - minor
     - The extracted array adds a systematic error to each element. In the DAC charge bench of
       the fresh-clone CI run of 2026-12-21 the elements lie within 0.14% of the reference at
       every corner (0.12% below it to level with it at tt), with a spread of 0.036 to 0.044%
       about their mean: the units of the row next to the centre (0 to 5)
       couple about 0.1 fF less from bottom plate to top plate, because their straps end at
       the MIM edge where the other side's straps begin, and the units next to the dummies
       couple less to their neighbours' top plates.
     - Not changed; the calibration measures each element, and the figures are for the model.
     - The DAC charge bench on the extracted netlist at every corner.
   * - L3
     - minor
     - With the extracted DAC in place of the schematic one, the whole-circuit runs of the
       fresh-clone CI run of 2026-12-21 fit a resonator pole of 0.991 at ss_cold (0.993 before),
       0.0007 inside the resonator_pole row, and read cal_ratio 0.958 at tt (0.992 before). The
       extracted top plates carry 32 fF to vssa against the 40 fF estimated before, and each
       bottom plate 13 fF against 5 fF. Which of these moves the fit was not run apart.
     - Not changed; the row is met at every corner.
     - Rows resonator_pole and cal_recovery on the whole-circuit bench at every corner.
