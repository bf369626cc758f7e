vernotch datasheet
==================

vernotch is a discrete-time, fully differential second-order sigma-delta modulator with a notch
at fs/2, for the monitor ADC of an optical-transceiver chip, on IHP SG13G2 sg13_lv devices. Its
16-level feedback DAC is measured in the background, one unit at a time against a reference unit
chopped into the notch, and the output codes are corrected from the resulting table.

This datasheet describes the first transistor-level cut. Figures come from the runs named beside
them; rows of the specification that are not met or not built yet are in ``signoff/pending``.

Operation
---------

Each clock cycle has two non-overlapping phases. In phi1 integrator 1 samples the input,
integrator 2 and the resonator sample integrator 1, and the comparators decide on the summation
held at the end of the previous phi2. The sequencer maps the 15 comparator decisions to the DAC
elements before phi1 ends. In phi2 the integrators integrate, the DAC element charges reach
integrator 1's summing nodes, and the summation tracks the input and the three loop-filter
outputs. The loop follows the equations of the plan:

.. code-block:: text

   I1[n] = I1[n-1] + (u - v[n-1])
   I2[n] = I2[n-1] + 2 I1[n-1]
   R[n]  = -R[n-1] + 2 I1[n-1]
   w[n]  = u + I1[n] + 0.25 I2[n] + 0.25 R[n]

so that NTF = (z-1)^2 (z+1)/z^3 and the STF is 1.

.. image:: ntf.png

The noise transfer function (made by ``python3 -m vernotch.plots``).

Calibration
-----------

The 17 calibratable elements (16 units and the spare) form a ring. While element j is under
test, ring position k = 0..15 holds element (j + 1 + k) mod 17; positions 0 to 14 follow the
thermometer code and position 15 is parked. Element j is driven by the chop bit, which toggles
every cycle, and the reference (element 17) by its inverse. The sequencer multiplies each code by
the chop bit of the previous cycle, weights it with a triangular window over N cycles, and writes
the unit error of element j in LSB to the table output. N is 4096 by default and 256 in the
benches. In reset every element is parked.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdda, vddd, vssa
     - supply
     - analog supply; supply of the comparators, clock generator, switch drivers and logic; ground
   * - inp, inn
     - in
     - differential input, common mode 0.55 V, 0.70 V differential peak full scale
   * - vrefp, vrefn, vcm
     - in
     - 0.90 V, 0.20 V and 0.55 V from the bench, decoupled on chip
   * - clk
     - in
     - 20 MHz (fast mode) or 10 MHz (slow mode), 50% duty
   * - osr32
     - in
     - low: fast mode, OSR 16; high: slow mode, OSR 32, OTA bias halved
   * - rst_n, cal_en
     - in
     - reset, asserted low; calibration running
   * - therm[14:0]
     - out
     - comparator decisions of each cycle
   * - unit_under_test[4:0], chop
     - out
     - ring state, which the correction needs for each code
   * - table_data[19:0], table_valid
     - out
     - unit error in LSB with 16 fractional bits, as it is written

Performance
-----------

The table is filled from the CI run of ``signoff run signoff/vernotch.toml``; see the README.
