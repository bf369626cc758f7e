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

Every figure below is from the crossing runs of 2026-12-21 on the design with the two-latch
resonator and ota1's 18-square nulling resistors (``make crossings``; the ota, integrator_step
and startup benches were run again after ota1's change, and integrator_step and dac_charge again
after the resonator's swap switches took two timings and the DAC its complement controls). Each
row holds at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_bcs
     - ff_hot_low
     - ff_hot_wcs
     - Limit
   * - OTA gain, worst of three, osr32 low / high (dB)
     - 64.6 / 66.9
     - 62.5 / 65.8
     - 66.9 / 69.1
     - at least 60
   * - Phase margin, worst loop, osr32 low / high (deg)
     - 95.1 / 83.7
     - 74.5 / 72.0
     - 66.4 / 76.6
     - at least 60
   * - Common-mode phase margin, worst, osr32 low / high (deg)
     - 71.9 / 64.3
     - 64.8 / 59.2
     - 70.0 / 65.9
     - at least 45
   * - Integrator settling, worst of three (ns)
     - 11.3
     - 12.1
     - 17.0
     - at most 20
   * - Integrator transfer error (%)
     - 0.14
     - 0.20
     - 0.11
     - at most 0.5
   * - Resonator swap on the block
     - 0.991
     - 0.997
     - 1.005
     - 0.9 to 1.1
   * - Start-up common-mode error, osr32 low / high (mV)
     - 5.7 / 29.4
     - 18.2 / 13.4
     - 20.4 / 30.7
     - at most 50
   * - Comparator offset at w, nominal (mV)
     - 0.23
     - 0.22
     - 0.24
     - (row judged over 30 samples at the CI corners)
   * - Flash threshold error, top / middle / bottom (LSB)
     - 0.008 / 0.008 / 0.039
     - -0.086 / 0.008 / 0.086
     - 0.023 / 0.008 / -0.023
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
     - -2.9e-6
     - -1.5e-6
     - -3.1e-5
     - within 1.8e-4
   * - Sampled input, deviation from a line (ppm)
     - 0.9
     - 0.8
     - 8.5
     - at most 30
   * - DAC controls after phi2e (ns)
     - 1.86
     - 1.45
     - 1.45
     - at least 0

No block stopped working at a crossing, so no case is added to the configuration from these
runs. The weakest margins are ota1's common-mode loop in slow mode at ff_hot_low (59 degrees)
and the falling-edge clock gap at ff_hot_low (76 ps).

A first pass of these runs repeated every mismatch sample of the comparator and DAC benches
with mismatch off, so each sample gave the same figure; the crossing script now runs the
nominal deck alone and refuses a sample deck.
