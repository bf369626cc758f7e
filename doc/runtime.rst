Run time of the whole-circuit bench
===================================

The whole circuit holds 1081 MOS devices (PSP), 84 rppd ladder units and about 60 cap_cmim, with
the sequencer in d_cosim. Before the first long run, short runs of the modulator bench were timed
at tt on one thread (``VERNOTCH_CYCLES=10 signoff sim signoff/vernotch.toml modulator --corner
tt``, and 12 cycles for the second line):

.. list-table::
   :header-rows: 1

   * - Solver settings
     - Cycles
     - Wall time
     - Seconds a cycle
   * - reltol 1e-4, Gear, XSPICE truncation tolerance 1 (the ngspice default with A devices)
     - 10
     - 12 min 35 s
     - about 75
   * - reltol 1e-3, Gear, xtrtol 7
     - 12
     - 4 min 9 s
     - 18.7

A 2.5-cycle run from power-up took 199 s, 118 s and 54 s at the three steps from the first
settings to the second (xtrtol 7 alone, then reltol 1e-3 as well), and the KLU solver saved a
further 5%, so it is not used.

A 130-cycle run at tt with the final settings (rshunt and itl4 added) took 18.5 s a cycle.

At 18.7 s a cycle the 275 cycles of the bench (16 to settle, 2 of hold-off, 256 to measure, one
to write the table entry) take about 86 minutes at one corner, well over the 30 minutes that CI
aims at. The four corners run side by side, so CI takes at least that long. The bench's time
limit (``minutes`` in ``signoff/vernotch.toml``) ends a corner that runs longer than 100 minutes,
and its rows then fail.
