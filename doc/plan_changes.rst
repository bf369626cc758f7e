Changes to the plan
===================

The design follows the plan as fixed by the design review (see "Design review"). The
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
(``benches/sequencer_cosim.sv``) has one 18-bit input vector and five output vectors: the
controls and their complements (18 bits each) and a 32-bit word that holds chop, the unit under
test, the table word, its index and table_valid, where the tool notes advise one of each. A 63-bit output vector hung the Icarus
shim in an endless loop.

d_cosim hands queued input changes to the model once a timestep has been accepted. When the
model answers later in the step than the d_cosim delay, d_cosim cuts the step and drops the
input changes still queued in it, which the model then never sees: at ff_hot element 8 stayed
at plus for 44 cycles after its comparator fell, and sndr_db fell to 21.8. The bench therefore
gives d_cosim a 1.2 ns delay, longer than the 1 ns maximum step, so that it never cuts a step,
and XSPICE flip-flops hand the comparator decisions to the sequencer at one instant, 16 ns after
phi1 rises, once the slowest comparator has settled. The input bridge has one threshold, because
an unknown level on a flip-flop leaves its output unknown, which the two-state model ignores.
The sequencer's state and the DAC controls still change inside phi1, after phi2e has fallen and
while the DAC's bottom plates sit on vcm, so the longer delays hide no race; the DAC charge
bench keeps silicon-like delays for the dac_controls_after_phi2e row. The bench also compares
the DAC controls in each phi2 with the ring mapping of that cycle's code, and fails the run if
one differs.

Whole-circuit run from power-up
-------------------------------

The DC operating point of the whole circuit takes about six minutes and then fails over to a
transient operating point. The whole-circuit bench skips it (``uic``): the supplies are on from
the first instant, and the 16 settling cycles cover the start-up. The input sampling switches
conduct while the supplies come up, so the tone starts near zero (phase 0.05 rad, 0.03 FS) to keep
integrator 1 in range from the first cycle; with the tone at its peak, integrator 1 took 0.58 V of
kick before the first clock edge and the loop had not recovered after 10 cycles.

The whole-circuit bench runs with reltol 1e-3 and the XSPICE truncation tolerance (xtrtol) at 28,
against the block benches' reltol 1e-4. At the block benches' settings a cycle took about 80 s at
tt, which would put one corner's 275 cycles past six hours of CPU time. At reltol 1e-3 alone the
tt run stopped with a timestep too small at 632 ns, so the bench also gives every node 10 Gohm to
ground (rshunt, a 5 ms time constant on the 5 pF held summation node) and allows 40 iterations a
timepoint (itl4).

Resonator swap switches on two timings
--------------------------------------

The plan reconnects the resonator's integrating caps inverted in phi1 through one set of
switches. The summing-node side of those switches now opens on the early phases and the output
side on the late ones, and the sampling cap's top-plate switch opens on phi2, so the caps leave
the summing nodes before any signal-dependent charge reaches them. With one timing for both
sides the resonator inverted with a gain of 1.024 at tt and 1.040 at ss_cold (see the
design-failure notes).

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
previous cycle, as before.

Table index output
------------------

A table word leaving the IP carried no entry number, so a user could store every weight one
place off. The sequencer has a table_index[4:0] output, registered with table_data and valid
while table_valid is high. It equals unit_under_test at that time, because the unit advances one
cycle after the write.

Bias that holds gm
------------------

The plan's constant-gm bias spread the OTA current 2.7 times over the corners, so the OTAs
settled too slowly at ss_cold and lost gain at ff_hot. The bias is now a PMOS beta multiplier
made at the input pairs' density, which holds the pairs' gm over the corners (unit current 4.9
to 11.5 uA from ss_cold to ff_hot). Each OTA has its own whole unit in place of a fractional
mirror, and a switched output diode halves every output in slow mode. vcmi is made from vcm
(vcm times 16/29 through a follower with a replica shift) in place of a ratio of vdda, which
spread 0.27 to 0.33 V over the corners.

OTAs and their common-mode paths
--------------------------------

Both stages of each OTA are cascoded, and the common-mode correction is injected at the first
stage's outputs with range beyond the load current, so the loop can pull the outputs off either
rail after power-up. The sampling caps of integrator 2 and the resonator take their bottom
plates to vcm in phi2, where the plan shorted them together, because the summing nodes otherwise
have no common-mode path in phi2 and ota2 latched at the rail after power-up. Integrator 1's
bottom-plate short is a bootstrapped switch. The resonator holds its orientation in two latches
on the two phases in place of a toggle flip-flop (see the design-failure notes).

Summation and flash common mode
-------------------------------

The comparators' kick on the floating summation node w moved its common mode far from the taps'
and shrank the flash thresholds to about 0.72 of their value. In phi1 the summation's I1 bottom
plates now go to vrefp and the I2 and R plates to vrefn, which anchors w's common mode, and w is
reset in phi2 to the ladder node six units under tap 0. Each tap is sampled with w in phi2e and
floats through phi1 with capacitance matched per gate to w's. The comparators take strobeb only
and have a ratioed output latch, which holds the decision until the next strobe.

Clock generator
---------------

The plan's delay chains made about 300 timepoints a cycle in the whole-circuit run. The clock
generator now makes the phases with NOR and OAI gates whose cross-coupled feedback passes
through rppd resistors into the gate loads, which sets the non-overlap gaps with no chains, and
it delays the strobe from phi1 with an rppd and MIM RC into an inverter. It has 38 devices in
place of 100. phi2b is made from phi2e and phi1b from phi1e, so a block that needs a true
complement of phi2 must not use phi2b (see the resonator note).

DAC drivers
-----------

The reference switches of each element take their controls straight from the logic's output
cells: the NMOS switches take up and dn, and the PMOS switches take their complements upb and
dnb, which the sequencer drives as outputs of their own (element_up_n and element_down_n). The
plan's buffer chains (144 of 298 devices) and then the per-control inverters (72 devices) are
gone, which removed their devices and timepoints from every cycle. The two polarities come from
separate output cells and can be skewed in silicon, which is harmless because the controls move
in phi1 while both rails sit on vcm.

Breakpoints across the strobe and the clock edges
-------------------------------------------------

The whole-circuit bench places breakpoints every 0.5 ns from 2 to 15 ns after each rising clock
edge, so the step stays short while the comparators decide, which at ss_cold takes until 14.1
ns after phi1 rises (fresh-clone CI run of 2026-12-22). Without them a Newton iterate went non-finite
at a strobe and the run stopped (see the design-failure notes). From 2 to 9 ns they cost about
9% more Newton iterations; taking the window on to 12 ns took a 275-cycle run at tt from 888 to
932 iterations a cycle (runs of 2026-12-22 on the same cells), and the window to 15 ns with the
comparators' 4u/2u latch NMOS needs 1001 iterations a cycle at tt (fresh-clone CI run of 2026-12-22). It also places breakpoints every 0.25 ns from
0.25 to 1.75 ns and from 24.75 to 27.5 ns after each rising edge, across both clock edges, which
lets it run with an XSPICE truncation tolerance of 28: without them, runs at that tolerance
stopped while phi2 rose.

DAC layout
----------

The drawn DAC keeps the schematic's devices and nets. The 36 halves fill a 6 x 6 grid inside a
ring of 28 dummies, every positive half in the upper three rows and its negative half at the
point turned 180 degrees about the centre, so that the top plates of each side join on
TopMetal2 without crossing. The lower half of the layout is the upper half's cell turned about
the centre, so the two halves of every element have the same wiring by construction. Each
bottom plate reaches its switches through one Metal4 track of the same length under its column,
and the switches of each half sit in a bank above (positive halves) or below (negative halves)
the array. The top-plate switches sit beside the array on the right, and the rail switches and
their parking gates on the left. The schematic's estimated wire loads are gone, because the
extracted netlist is what every bench simulates.

The plan's DAC charge bench parked every element but the one measured with its switches open.
On the extracted netlist those floating plates coupled charge through the wiring (see the
design-failure notes), so the bench now drives every element in every cycle, as the loop does.

Integrator step bench
---------------------

The plan's integrator_step bench steps each integrator with its next stage and the summation as
load. It now also carries the drawn DAC on integrator 1's summing nodes, held at zero net
charge, which lowers that integrator's feedback factor as in the top level; takes each final
value at the end of a phase 2 lengthened to 75 ns, so that an error still decaying at the end
of a normal phase counts; and steps each integrator from zero to full scale of each sign
besides the step from -FS/2 to +FS/2. Top-level runs had shown the bench's earlier form passing
steps that missed (see "Resonator's full-scale step slow at ss_hot" in the design-failure notes).
