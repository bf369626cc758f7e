Changes to the plan
===================

The design follows the plan as fixed by the design review (see ``design_review.rst``). The
changes below were made for a design or verification reason, which each one states.

Sequencer in d_cosim through Verilator, not Icarus
--------------------------------------------------

The plan runs the sequencer inside ngspice through d_cosim with Icarus. With the ngspice 45 on
these machines, the Icarus shim lost input changes: in a 276-cycle run with a stand-in for the
analog part, the sequencer saw 259 to 268 of the 276 clock edges, whether the clock came through
an adc_bridge or from a digital d_source, and whatever the d_cosim delay. The shim applies an
input change only when it next lets Icarus advance, so a change that is followed by the opposite
change before that is never seen. The Verilator shim writes each input into the model and
evaluates it at once, and the same run then saw every edge, and the table entry equalled the
demodulated estimate of the sampled codes. The whole-circuit bench therefore builds the sequencer
with Verilator (``vernotch/cosim.py``). The sequencer's own bench and reset test still run in
Icarus.

Both shims keep a port's bits in one 32-bit word, so the d_cosim wrapper
(``benches/sequencer_cosim.sv``) has one 18-bit input vector and three output vectors of 18, 18
and 27 bits, where the tool notes advise one of each. A 63-bit output vector hung the Icarus shim
in an endless loop.

Whole-circuit run from power-up
-------------------------------

The DC operating point of the whole circuit takes about six minutes and then fails over to a
transient operating point. The whole-circuit bench skips it (``uic``): the supplies are on from
the first instant, and the 16 settling cycles cover the start-up. The input sampling switches
conduct while the supplies come up, so the tone starts near zero (phase 0.05 rad, 0.03 FS) to keep
integrator 1 in range from the first cycle; with the tone at its peak, integrator 1 took 0.58 V of
kick before the first clock edge and the loop had not recovered after 10 cycles.

The whole-circuit bench runs with reltol 1e-3 and the XSPICE truncation tolerance (xtrtol) at 7,
against the block benches' reltol 1e-4. At the block benches' settings a cycle took about 80 s at
tt, which would put one corner's 275 cycles past six hours of CPU time. At reltol 1e-3 alone the
tt run stopped with a timestep too small at 632 ns, so the bench also gives every node 10 Gohm to
ground (rshunt, a 5 ms time constant on the 5 pF held summation node) and allows 40 iterations a
timepoint (itl4).

Sequencer clocked by phi1
-------------------------

The plan clocks the sequencer from clk. The rising clk edge both ends phi2 and would change the
chop bit and the unit under test, while phi2e still connects the DAC's top plates to integrator
1's summing nodes for 0.41 ns (ff_hot) to 0.82 ns (ss_cold) after that edge. A flip-flop and a
multiplexer can be faster than that, and the tested element and the reference would then change
polarity while their charge is still being transferred. The sequencer is therefore clocked by
phi1, which rises only after phi2e and phi2 have fallen and the non-overlap gap has passed, so
its state and the element controls change only in phi1. vernotch brings phi1 out as a pin for
it. The comparators still decide early in phi1 and hold their decisions until the next strobe,
so the code that the sequencer registers at phi1's rising edge is the one decided in the
previous cycle, as before. In the whole-circuit bench the bridges and the d_cosim model have
delays of 50 ps and 0.3 ns, no longer than a flip-flop and a few gates take in silicon.

Table index output
------------------

A table word leaving the IP carried no entry number, so a user could store every weight one
place off. The sequencer has a table_index[4:0] output, registered with table_data and valid
while table_valid is high. It equals unit_under_test at that time, because the unit advances one
cycle after the write.
