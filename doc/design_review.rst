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
       ``doc/runtime.rst``.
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
     - Named as a crossing to run before the corners close.
     - Not run yet; listed in ``signoff/pending`` as ``crossings``.
