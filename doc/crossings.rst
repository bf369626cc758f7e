Crossings of the specification's ranges
=======================================

The CI corners pair the slow process with 1.08 V and the fast process with 1.32 V. Three other
combinations can be worse for some blocks, so each block bench is run once at each of them,
outside CI, with ``make crossings`` (``python3 -m vernotch.crossings BENCH ...``):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
     - Why
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - the lowest bias current with the smallest resistors
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - the highest bias current with the least headroom
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - the fast corner with the largest resistors and caps

Each run starts from the deck that ``signoff sim`` writes at the nearest CI corner, with the
models, temperature and supply replaced, and without mismatch. The whole-circuit bench is not
run at the crossings.

Results
-------

Every figure below is from the crossing runs of 2026-12-21 (``make crossings``; dac_charge was
run again after the DAC took its complement controls), except the rows of the four benches that
hold the OTAs and the resonator, which come from the crossing runs of 2026-12-23 on this release
(``python3 -m vernotch.crossings ota integrator_step startup input_linearity``), and the rows of
the comparator and flash benches, from the crossing run of 2026-12-22 with the comparator's
present resets and latch (``python3 -m vernotch.crossings comparator flash``). Each row holds at
every crossing where it ran. The flash bench stopped at ss_cold_bcs with a timestep too small at
the second strobe (110.4 ns, at node ladder_21), so its thresholds there are not measured; the
run of the earlier comparator on the same day ran through (0.008 / 0.008 / 0.039 LSB). This is
listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_bcs
     - ff_hot_low
     - ff_hot_wcs
     - Limit
   * - OTA gain, worst of three, osr32 low / high (dB)
     - 63.8 / 66.4
     - 62.3 / 65.8
     - 66.7 / 69.0
     - at least 60
   * - Phase margin, worst loop in either clock phase, osr32 low / high (deg)
     - 70.9 / 66.2
     - 72.8 / 64.7
     - 70.2 / 67.8
     - at least 60
   * - Common-mode phase margin, worst, osr32 low / high (deg)
     - 63.7 / 58.2
     - 57.7 / 52.9
     - 63.7 / 57.2
     - at least 45
   * - Integrator settling, worst of the nine steps (ns)
     - 15.6
     - 13.3
     - 18.2
     - at most 20
   * - Integrator transfer error (%)
     - 0.20
     - 0.19
     - 0.09
     - at most 0.5
   * - Resonator swap on the block
     - 0.989
     - 0.996
     - 1.003
     - 0.9 to 1.1
   * - Start-up common-mode error, osr32 low / high (mV)
     - 5.4 / 29.1
     - 17.8 / 13.5
     - 14.2 / 30.4
     - at most 50
   * - Comparator offset at w, nominal (mV)
     - 0.22
     - -0.23
     - -0.23
     - (row judged over 30 samples at the CI corners)
   * - Flash threshold error, top / middle / bottom (LSB)
     - not measured: the run stopped (see above)
     - -0.117 / -0.008 / 0.117
     - -0.008 / -0.008 / 0.008
     - within 0.15
   * - Summation weights c1 / c2 / c3
     - 1.000 / 0.2508 / 0.2508
     - 0.9999 / 0.2507 / 0.2507
     - 1.000 / 0.2506 / 0.2506
     - within 1%
   * - Clock gaps, rising / falling edge (ns)
     - 0.237 / 0.161
     - 0.147 / 0.076
     - 0.191 / 0.105
     - at least 0
   * - Early-phase lead, phi1 / phi2 (ns)
     - 0.294 / 0.261
     - 0.165 / 0.139
     - 0.150 / 0.116
     - at least 0
   * - Bootstrap on-resistance, worst (ohm)
     - 141
     - 111
     - 74
     - at most 300
   * - Bootstrap device voltage, worst of gate-source, gate-drain, drain-source (V)
     - 1.397
     - 1.208
     - 1.393
     - at most 1.5
   * - Sampled input, third-order term
     - -2.8e-6
     - -1.1e-6
     - -3.1e-5
     - within 1.8e-4
   * - Sampled input, deviation from a line (ppm)
     - 1.0
     - 0.5
     - 8.5
     - at most 30
   * - DAC controls after phi2e (ns)
     - 1.86
     - 1.45
     - 1.45
     - at least 0

No block that ran through stopped working at a crossing, so no case is added to the
configuration from these runs; the flash bench's stop at ss_cold_bcs is a simulator stop, and
whether the flash decides correctly there is not known. The weakest margins are ota1's
common-mode loop in phase 2 in slow mode at ff_hot_low (52.9 degrees), its phase-1 differential
loop in slow mode there (64.7 degrees), the falling-edge clock gap at ff_hot_low (76 ps) and the
full-scale steps of integrator 2 and the resonator at ff_hot_wcs (18.0 to 18.2 ns).

A first pass of these runs repeated every mismatch sample of the comparator and DAC benches
with mismatch off, so each sample gave the same figure; the crossing script now runs the
nominal deck alone and refuses a sample deck.
