Design failures
===============

Each note gives what failed, its cause and the fix. The runs named are block benches at the
corner given.

Bootstrap bottom plate dips below ground
----------------------------------------

At ff_hot the boost capacitor's bottom plate floated while the switch gate charged at turn-on,
and dipped to -0.19 V, which put 1.51 V across the gate and source of the kick device. The device
that ties the bottom plate to the input (MI) was widened from 2 um to 4 um, which cut the dip to
-0.09 V with ideal phases. With aligned phases the dip was still -0.28 V at tt and -0.33 V at
ss_cold (up to 1.48 V on XMK), so the boost capacitor is now 15 um square. Driven by the clock
generator, whose phib falls after phi rises, the dip is -0.11 to -0.19 V at every corner and
crossing, and XMK stays under 1.4 V.

Bootstrap cascode over 1.5 V at turn-off
----------------------------------------

The bootstrap bench's device-voltage print showed 1.56 V across the drain and source of the
discharge cascode XMC at ss_cold when the switch turned off. XMD pulled XMC's source to ground
while the gate node was still boosted, and while the switch was on that source floated a
threshold below vdda, so XMC carried the whole excess of the boosted gate over it. A PMOS (XMG,
gated by phib) now holds the source at vdda while the switch is on, XMC is 2 um wide so that it
follows XMD's current as a source follower, and XMD is 0.4 um long to limit that current. The
worst drain-source voltage is now 1.41 V.

DAC vcm gates too slow at ss_cold
---------------------------------

At 1.08 V and -40 C both devices of a bottom plate's vcm transmission gate sit near threshold.
With 1 um devices a plate was still 8% away from vcm after 21 ns. The gates are now 5 um each,
which settles a plate to under 50 ppm in 22 ns.

DAC reference rails shared charge late
--------------------------------------

The up and dn controls change halfway through phi1. A reference rail left at its reference during
phi1 shared its charge with a newly connected bottom plate too late to settle, and element 0 read
-0.15% against the reference at ss_cold in the DAC charge bench. The rails are now parked on vcm
in phi1.

Full-scale DAC kick at power-up
-------------------------------

In the first whole-circuit run, integrator 1 reached 0.6 V differential before the first clock
edge, and integrator 2 and the resonator saturated in the first cycle. The sequencer's ring
mapping is combinational from therm, so with no comparator decided yet (code 0) it set 15
elements at minus during the first phi2. The sequencer now parks every element while rst_n is
low, and the whole-circuit bench holds reset through the first half cycle.

Strobe before the summation had formed w
----------------------------------------

The summation forms w by charge sharing once phi2 has fallen, and w reached its value about
1.5 ns after the clock edge, while the strobe rose 0.2 ns after phi1, about 1.2 ns after the edge.
The comparators decided on an unfinished w, and the codes stayed near mid-scale while integrator 1
ran away. The strobe now rises about 5 ns after phi1 (an AND of phase 1 with a delayed copy of
itself), and still falls with phase 1.

Comparator kickback moves the held summation node
-------------------------------------------------

When the strobe rises, the 15 comparators' PMOS input devices, whose sources are reset to ground,
form their channels and pull charge through their gates. The held node w, which floats, jumps in
common mode from 0.47 V to 0.85 V, where the signal pairs are nearly off, and the flash read
w = 0.16 V as code 9 where code 12 or 13 was due, and the top comparator never tripped within
full scale in a whole-flash search. The summation now resets w to vrefn (0.20 V) in place of vcm,
so the kick lifts w from about 0.11 V to about 0.70 V, against the taps' 0.55 V, as the pairs
decide. In a 12-cycle whole-circuit run at tt the codes then followed the ideal loop's for the
first 8 cycles. The kick itself is still about 0.6 V; dummy devices driven by the inverted strobe
would cancel it at its source.

Common-mode feedback of the OTAs had the wrong sign
---------------------------------------------------

Driving the first-stage NMOS loads from the common-mode sense node gave positive feedback through
the inverting second stage. A mirrored PMOS current is now injected into the NMOS cascode sources,
so a rising sense node lifts the first-stage outputs.

Resonator common mode collapsed
-------------------------------

Swapping the plates of the resonator's integrating capacitor inverts its common-mode charge as
well as its differential charge, and drove the summing nodes to about 0.8 V, which turned ota2
off. Each integrating capacitor now moves to the other side of the OTA every cycle, steered by a
toggle flip-flop inside the resonator, so the common-mode charge keeps its polarity.

OTA gain at ff_hot
------------------

At ff_hot the constant-gm current is about 1.6 times typical and pulls the first-stage outputs
down to about 0.37 V, where the NMOS cascode needs about 0.42 V, so it goes into triode and the
gain falls to 53.8 dB (ota1) and 54.9 dB (ota2) with osr32 low. Attempts, each run with the ota
bench:

1. A denser diode with an rppd drop for the cascode gate bias: tt passed, ff_hot still missed;
   the cells kept the version tested at tt.
2. The cascode bias resistor (XRC) halved: ff_hot gives 56.6 dB (ota1) and 59.1 dB (ota2) with
   osr32 low, and every ota row still passes at tt, ss_cold and ss_hot. Kept.
3. XRC quartered: tt passed, but ota1 at ff_hot collapsed (its gain measure failed). Reverted to
   attempt 2.

The reworked OTAs (cascoded loads with their own bias, a bias that holds the pairs' gm over the
corners, and common-mode correction at the first-stage outputs) keep the first-stage outputs
above the cascodes' headroom, and the ota bench now shows at least 63 dB at every corner in both
bias settings (see the results table in the README).

Weak reset of the held summation node
-------------------------------------

The summation's reset switches (2 um NMOS, 4 um PMOS) cleared the flash's kickback with a time
constant of 10 to 15 ns, so each held w kept about a quarter of the previous cycle's kickback. The
comparator bench read this memory as a 12 mV offset with hysteresis. The reset switches are now
10 um NMOS devices.

Integrator 2 and the resonator slow with the real summation load
----------------------------------------------------------------

With the summation cell in place of 50 fF load caps, each ota2 drives a 0.5 pF branch behind a
transmission gate, and integrator 2 and the resonator settle in 21.2 ns at ss_hot against 20 ns.
The bias that holds gm over the corners and the reworked OTAs settle every integrator within
17 ns at every corner (integrator_step bench).

ota2 common mode latches at the slow corners
--------------------------------------------

In the startup bench at ss_cold and ss_hot, ota2's output common mode stayed 530 mV above vcm
after the supply ramp, in integrator 2 at both corners and in the resonator at ss_hot, while
integrator 1 settled within 20 mV. At tt every OTA settles within 34 mV. The common-mode loop of
ota2 has a second stable state at the rail, which the slow corners reach during the ramp; vcmi
also reads 0.21 V at ss_cold against 0.30 V. The summing nodes of integrator 2 and the resonator
had no common-mode path in phi2, because their sampling caps' bottom plates were shorted
together. Those plates now go to vcm in phi2, the correction is injected at the first-stage
outputs with range beyond the load current, and vcmi is made from vcm. Every OTA now settles
within 29 mV of vcm after the ramp at every corner in both bias settings (startup bench).

Whole-circuit run stops at a strobe
-----------------------------------

In the CI run of the whole-circuit bench, ngspice stopped with a timestep too small (1.25e-21 s,
cause unrecorded) at tt at 4.23 us (cycle 84) and at ff_hot at 3.63 us (cycle 72), with reltol
1e-3, xtrtol 7, rshunt 10 Gohm and itl4 40. Both stops fell 6.9 ns after a clock edge, where the
strobe fires. The probable cause is a comparator output that lingered at the bridge's single
threshold (vddd/2) while its latch resolved a small input, so the adc_bridge toggled at every
trial step and cut the timestep each time. The bridge now reads low below 0.3 vddd, high above
0.7 vddd and unknown between, and the Verilator model ignores unknown inputs, so a slow output
changes the sequencer's input once. With that change a 130-cycle run at tt finished, but ff_hot
still stopped at 4.78 us (cycle 95), again just after a strobe.

The real cause is a Newton iterate that goes non-finite. A shim between ngspice and the kit's
OSDI model, which logged every device's residuals, showed the first non-finite value at
4.78188 us in the output-latch PMOS of comparator 8 (XQ8.XMS2), after the previous iterate had
put its drain at 3.8e9 V. The kit's PSP model has no Newton limiting, so nothing bounds an
iterate during the strobe's fast edge. When the step then fails, ngspice cuts the step to an
eighth and retries from the failed iterate, not from the last good solution, because the OSDI
model evaluates at the previous iterate, so every retry inherits the non-finite values until the
step is too small. Loading the comparator nodes with wiring alone did not help (a run stopped at
1.33 us). The bench then placed breakpoints every 0.5 ns from 2 to 9 ns after each rising clock
edge, so the step across the strobe stays short and the iterates stay near the solution. Runs
with these breakpoints passed every earlier stop, at about 9% more Newton iterations.

After the OTAs were compensated again, a run at ss_cold stopped the same way at 9.68478 us
(cycle 193), 9.78 ns after the clock edge, while comparator 12's output had just begun to rise
from a slow decision. At ss_cold the comparator outputs pass mid-rail 9.2 to 10.6 ns after the
edge, so the window now runs from 2 to 12 ns.

Clock phases overlapped in their tails
--------------------------------------

In the first cut of the smaller clock generator, each early phase started directly from the
other side's late phase, and the new phase reached 10% of the supply while the old one was still
above it, by 65 to 89 ps at tt. Each side now reads the other side's late phase through an rppd
into its own gate load, which keeps the two phases apart at 10% and 90% of the swing by 0.08 to
0.29 ns at every corner and crossing (clock generator bench).

Early and late phases nearly coincident at ff_hot
-------------------------------------------------

With one inverter between an early phase and its late phase, the early phase had reached 10%
only 12 ps before the late phase left 90% at ff_hot. A 2.6 kohm rppd into the late driver's gates
now gives 0.10 to 0.33 ns.

Slow strobe edge
----------------

Feeding the strobe's RC delay straight into the strobe gate gave a 1.1 ns rise. An inverter that
trips near half the supply now sits on the RC node, so the rise is 0.26 to 0.46 ns and the delay
is about 0.7 RC at any supply.

Sharper clock edges did not save timepoints
-------------------------------------------

Doubling or halving every driver in the clock generator changed its accepted timepoints by no
more than 10%, because the number of steps an edge takes hardly depends on its speed. Only fewer
edges one after another reduce the count.

Linearity bench read settling as distortion
-------------------------------------------

With 3.75 pF left on integrator 1's outputs in phi2, the output still moved by 0.5% at the end of
phi2, and the fit of the input-linearity bench showed a third-order term of 3.4e-3 at tt. With
the summation's 2 pF, the real phi2 load, it is 1.1e-4. Sampling the held input voltage halfway
between phi1e opening and phi2e closing read about 1% low, because phi1 was already falling, so
the bench samples it 20 ps after phi1e opens.

Nulling resistor too large
--------------------------

With a nulling resistor of 50 to 55 squares in ota2 the step settled fast, but in the ota bench
the loop gain flattened near 6 dB from 50 to 300 MHz and crossed 0 dB again at 600 MHz with 7.6
degrees of margin at ss_cold. The resistor was then set to 11 squares in ota1 and 34 in ota2,
with 144 and 42 um2 of Miller capacitance, and every ota bench run of the phase-2 loops showed
one crossing. The same flat loop gain came back in phase 1 ("Integrator 2 rang in phase 1").

Shared cascode gate cost common-mode phase
------------------------------------------

Both cascode pairs of an OTA shared one gate node (vcn) of about 25 kohm. The second stage's
common mode coupled into it and reached the first-stage cascodes, which left ota1's common-mode
margin at 44 degrees at ff_hot. The second-stage cascodes now have their own gate (vcd), and the
decoupling cap on vcn was removed, which had also delayed start-up at ss_cold in slow mode.

Common-mode correction too small at rest
----------------------------------------

The correction can only add current at the first-stage outputs. At ss_cold in slow mode the load
mirror's ratio error took up the whole correction at rest, so the outputs stayed near ground and
recovered slowly. The rest correction is now 1.5 replicas (ota1) and 1 replica (ota2), and the
load replica is cascoded so that it sees the loads' drain voltage.

vcmi moved with the replica current
-----------------------------------

The replica's current into the vcmi divider and the copy that cancels it differed by 10 to 13%,
which moved vcmi by up to 50 mV. vcmi is now divided from vcm at 39 kohm, and the follower is
1.5 times the replica's width at twice its current, so vcmi is 0.300 to 0.322 V at the corners. A
ratio of vdda gave 0.27 to 0.33 V, which is why vcmi is made from vcm.

Bottom-plate switches near vcm
------------------------------

At ss_cold a 2u/4u transmission gate near 0.55 V is 48.8 kohm, and 11.1 kohm when the PMOS well
sits on the switched node. Integrator 2 and the resonator now use 8u/16u input gates with the
well on the bottom plate and 20u/40u gates to vcm with the well on vcm, so a2 and b are within
0.35% of 2 at every corner (integrator_step bench).

Forced levels in the ota bench
------------------------------

A fixed tie on each common-mode sense node set the output common mode only to within about
25 mV, because the DC common-mode gain is so high, and it hid the start-up latch of ota2. The
bench now runs four clock cycles through the real switched networks, holds phi2, and ties every
floating and high-gain node through 1 GH to its own transient level. At ss_cold the held start
needs itl1=1000.

Comparator decision memory
--------------------------

The output latch's 1.5 um set devices start conducting while x and y sit near threshold during
integration, and their gate charge depends on the output they hold. The comparator toggled
within 2.5 mV of its threshold, which corrupted every successive-approximation search. The set
devices are now 0.15 um, the keepers 0.15/0.5 um, and x and y carry 8 fF, which keeps the memory
within 0.1 mV at tt and ff_hot.

Comparator offset set by the latch
----------------------------------

With 4u/0.5u input pairs (shrunk to cut kickback) and a 2u/0.5u latch PMOS, dp and dn ran up to
the tail, so the latch made the decision: 6.8 mV at w from the latch PMOS alone, 8.7 mV over 10
samples, and four samples of -11.1 to +11.6 mV. The latch PMOS is now 16u/0.25u, the pairs
6u/1u (the long channel cuts the current-factor spread), the latch NMOS 4u/1u and the resets
1u, which gives 3.04 mV sigma at w over 30 samples. 10u/1u pairs gave 2.68 mV, but their gate
load lowered the summation gain by 2.8% and moved the top threshold by 0.29 LSB, because the
resistive ladder does not follow the gain.

Flash thresholds shrunk by kickback and common mode
---------------------------------------------------

A four-input StrongARM's threshold moves by 0.5 to 1.5 mV per mV of common-mode difference
between w and its taps. w floated with almost no common-mode capacitance and was kicked far from
the taps, while the taps recovered through the ladder at rates that differed by their place on
it (0.3 ns near vrefn, 5 ns near the top), so the top comparator tripped 2.0 LSB early at tt.
Each tap is now sampled by an NMOS switch in phi2e and floats through phi1 like w, with
capacitance matched per gate to w's. w's common mode is anchored on the summation caps, whose
I1 bottom plates go to vrefp and I2 and R plates to vrefn in phi1, and w is reset to the ladder
node six units under tap 0, so the common-mode lift at the strobe is about 0.1 V at every corner.
Setting w's common mode by a cap ratio (reset to ground with a lift cap) had followed the gate
capacitance and missed by 0.24 LSB at ss_cold. The threshold errors are now at most 0.07 LSB at
every corner (flash bench).

Ladder node with no capacitance stopped a run
---------------------------------------------

With ladder nodes carrying only rppd resistors, a flash run at ss_cold stopped at the strobe edge
("trouble with node xflash.ladder_39"). Every ladder node now carries 2 fF of wiring.

Resonator orientation toggled twice at ff_hot
---------------------------------------------

The whole-circuit run at ff_hot railed every integrator (sndr_db 19.4, cal_ratio -0.71) while
tt, ss_cold and ss_hot converted. The resonator's integrating caps swap sides every cycle,
steered by a toggle flip-flop of two clocked inverters on phi2 and phi2b. The clock generator
makes phi2b from phi2e, which falls before phi2, so between the two falls both clocked inverters
conducted through one device each, and at ff_hot the toggle changed twice at each phi2 fall, 0.49
and 0.71 ns after the edge. The caps then never swapped, and integrator_step's flip figure read
-0.998 in place of about 1. The state is now held in two latches on the two phases, a master
open in phi2 and a slave open in phi1, so a change can't pass through both. The switches read
the master in phi1 and the slave in phi2, which hold the same value, and the flip figure reads
1.003 to 1.029 at the four corners.

OTA phase margin with the summation load
----------------------------------------

Once the summation tracked I1, I2 and R onto its 2 pF and 0.5 pF branches in phi2, each OTA saw
a series RC behind a transmission gate, and the ota bench's phase margin fell to 48.7 degrees
(ota1, ff_hot, slow mode) and 53 to 58 degrees at tt. The input pairs were shortened (ota1
50u/0.5u, ota2 14u/0.45u), which keeps the first-stage output node light, and the nulling
resistors set to 26 and 48 squares.

The bench then read 68 degrees or more everywhere, but it broke the three OTA loops at once, and
the loops couple through the summation's held node. Changing only the resonator's toggle logic
moved ota1's margin at ff_hot from 72.6 to 56.0 degrees. Broken alone, ota1's loop had 56.2
degrees at ff_hot, so the bench now breaks one loop at a time. A larger nulling resistor pushed
the crossover further into the summation load's phase drop (34 squares gave 48 degrees), so
ota1 was given 18 squares and 15 um Miller caps, which gave 72.5 degrees at ff_hot with a 180 MHz
crossover in phase 2. Integrator 1 then settled in 17.4 ns at ss_cold, against 15.9 ns before.
Both OTAs were compensated again for the phase-1 loop ("Integrator 2 rang in phase 1").

DAC control lost by the co-simulation
-------------------------------------

With the resonator repaired, the whole-circuit run at ff_hot still read sndr_db 21.8 against
the ideal loop's 63.4, with the codes' tone 8% too large. Fitting each cycle's change of
integrator 1 against its input and code left errors of exactly one DAC unit in cycles 130 to 173
and 214 to 257, all with codes under 8. A rerun that saved the DAC controls showed comparator 7
falling cleanly in cycle 130 while element 8, at ring position 7, stayed at plus until the code
rose again. The sequencer never saw that fall. d_cosim cuts a timestep when the model answers
later in the step than its delay (0.3 ns then, against a 1 ns maximum step) and drops the input
changes still queued in that step. The bench now gives d_cosim a 1.2 ns delay, hands the
decisions over through flip-flops at one instant in phi1, and fails any run whose DAC controls
differ from the ring mapping of the code, which is how the next two failures were found: with
the flip-flops and a three-level input bridge, an unknown level at power-up left the lower
comparators' inputs unknown for the whole ss_cold run (the input bridge now has one threshold),
and with the 0.3 ns delay a ss_cold run still lost two falls in cycle 15.

DAC bottom plates parked through the rails
------------------------------------------

To save the 72 per-element vcm gates, each bottom plate was taken to vcm in phi1 through its own
reference switch and the rail parked on vcm. At ss_cold that switch has about 0.53 V of gate drive
at vcm (a 10 um NMOS is about 24 kohm). When an element's controls hand over late in phi1, both
gates on a plate move the same way and their overlap kicks the plate by 67 to 113 mV, which the
weak switch drains at about 4 mV/ns whatever its width. With the hand-over 13.4 ns into phi1,
a swapped element was still 12% to 19% of a unit off when phi1e fell, against 0.15% with the vcm
gates. Switches of 2 to 20 um with rail park gates of 40 to 200 um did not help, so every plate
keeps its vcm transmission gate. A single 12 um NMOS vcm gate per plate settled the hand-over
better (0.03%) but pulled a plate down from vrefp too slowly at ss_cold (charge_down_ratio
-1.00185 against -1.00010), which would bias the element swapped at every phi1 edge and with it
the calibration, so it was not kept either. The DAC lost its 72 control inverters instead: the
sequencer drives the complement of every control.

Resonator inverting with a gain above one
-----------------------------------------

In the whole circuit the resonator's output after each swap was -1.024 times its value before
it at tt and -1.040 at ss_cold, which put the noise transfer at fs/2 at about four times that
excess and read every table entry high (cal_ratio 1.33 at ss_cold). Comparing the caps'
voltages cycle by cycle showed that the whole error came while keep fell at the end of phi2.
The output-side NMOS gates, which sit at the output voltage, turned off first and injected a
charge that depends on the output, and the summation's tracking gates on the resonator's output
opened with phi2b at the same moment. With the loop still closed, both moved the two summing
nodes apart by about 3% of the output (sump minus sumn 5 mV for 0.17 V out) at the instant the
caps left them. The charge held on each summing node (the OTA's gate and the switch junctions)
then joined the other side's cap when the caps came back swapped. Integrator 2, whose cap never
swaps, fits a pole of 1.000 on the same run.

The summing-node side of the swap switches now opens on the early phases and the output side on
the late ones, so the caps leave the summing nodes before any signal-dependent charge arrives,
and the sampling cap's top-plate switch opens on phi2, after the caps have left. This costs 16
devices (two AOI gates and their inverters in place of two inverters). Opening the output side
late alone overshot to 0.989 at tt, because the sampling cap's top-plate switch, still on phi2e,
kicked the loop before the split, and opening the sampling cap's bottom plates late as well gave
0.990. Series switches gated by phi1e and phi2e directly on the summing-node side moved charge
between the plates through their middle nodes and gave 0.976 and 0.982. In the 275-cycle runs of
the fresh-clone CI run the whole circuit now fits a pole of 0.994 (tt), 0.993 (ss_cold), 0.996
(ss_hot) and 1.006 (ff_hot), and cal_ratio reads 0.975 to 1.041.

Comparator offset with one reset device
---------------------------------------

To cut the whole-circuit run time, the comparator's four reset devices were replaced by one
device between x and y, and its hold latch lost its two NMOS keepers (14 devices in place of 19).
x and y then rest near the NMOS threshold and dp and dn near 0.5 V, so the latch weighs more in
the decision, and the offset at w over 30 samples rose from 5.0 to 6.25 mV at tt, against 6 mV.
A wider latch (24u/0.25u PMOS, 8u/1u NMOS) brought it to 5.6 mV, which leaves little margin, so
the 19-device comparator was kept.

Dummy bottom plates left floating
---------------------------------

The first LVS run of the drawn DAC found 28 unmatched nets, one for each dummy's bottom plate.
The Metal5 shield between the plates keeps its 0.24 um spacing to every plate, dummies included,
so nothing touched the dummies' bottom plates. Each dummy now has a 2 um Metal5 bridge from its
outer edge to the shield, which ties both its plates to vssa, and LVS drops the dummies as
shorted devices.

Floating neighbours in the DAC charge bench
-------------------------------------------

On the extracted DAC the DAC charge bench first read elements 0 and 15 0.8% low against the
reference, and the other units up to 0.15% low, while the schematic read them all within
1e-5. The bench parked every element but the one under test with all of its switches open, so
those bottom plates floated in phi2 and coupled charge to the top plates through the tracks
and bank wiring that run beside them (up to 3 fF from one track to the plate above it). Elements
0 and 15 have their switches at the ends of the banks and one neighbour fewer. A charge
calculation on the extracted netlist's capacitances alone (a short script, not kept) gave the
same 0.8% with the plates floating and 0.12% with them driven. In the loop every element but the parked one is driven, so the bench now drives every
element in every cycle (the odd units rest at up, the others at dn) and measures each element's
swing against a baseline cycle. The spread of the extracted elements is then 0.036 to 0.044%
over the corners in the fresh-clone CI run of 2026-12-21. The recovery bench drives its elements
the same way.

Recovery bench phases late
--------------------------

The first recovery bench took its phases from the transistor clock generator, loaded as in the
DAC charge bench (1 pF on phi1 and its like) and driving two DACs. phi1 then rose 1.41 ns after
the clock edge, against 1.07 ns in the whole-circuit run at tt, so the controls moved 0.3 ns
later than in the loop. Lighter loads put every edge within 60 ps of the whole-circuit run's,
but the DAC's own configuration could not sign a row off on a clock generator that is not drawn
(signoff judged dac_recovery as met on the schematic only). The bench now drives each phase from
a 50 ohm source whose 0.3 ns edges sit where the clock generator puts them at tt.

DAC fingers extracted as devices
--------------------------------

The first extraction of the drawn DAC held 180 MOS devices against the schematic's 154: Magic
keeps each finger of a multi-finger switch (the top-plate switches, the reference rail switches
and their parking gates) as a device of its own. In the whole-circuit run each finger costs as
much as a whole device, and the run took 6.4% more CPU than with the schematic DAC for the same
iterations. Every DAC switch now has one finger in the schematic and the layout, and the
extraction has 154 devices.

Reference rail switch too far from its well tie
-----------------------------------------------

With one finger, the 24 um PMOS that connects railp to vrefp runs 24 um along its gate, and
KLayout's DRC found its far end more than 20 um from the well tie below it (LU.a). A second tie
halfway up the device's well clears it.

Integrator 2 rang in phase 1
----------------------------

The ota bench linearised each OTA only in its phase-2 network. In the integrator_step bench with
the phase 1 after its step held for 200 ns (20 ps steps), integrator 2 held at +0.35 V
oscillated with a steady 364 mV peak-to-peak at tt, 360 mV at ff_hot and 145 mV at ss_cold, and
decayed at ss_hot. In phase 1 the integrating cap alone closes each loop, with a feedback factor
near 1, and the summation's branch is off the output. Above the nulling zero the loop gain
levels off at about gm1 Rz times the feedback factor, about 10 dB with 48 squares in ota2 (gm1
Rz 3.6) and 18 in ota1 (4.2), so the loop crossed 0 dB near 0.7 to 0.9 GHz, where the first-
stage and nulling nodes add their lag (0.63 to 0.89 GHz at tt). Once the bench held phase 1 as
well, the phase-1 margins read 2.7 to 52.7 degrees for ota1, 1.6 to 17.2 for integrator 2 and
3.9 to 31.9 for the resonator over the corners and both bias settings.

The nulling resistors are now 6.5 squares (ota1) and 14 squares (ota2), which lowers the floor
so that each phase-1 loop crosses 0 dB once, and the Miller caps 16 um and 9.5 um square.
Attempts, each run with the ota and integrator_step benches:

1. ota2 8 to 12 squares with 8 um caps (fast mode at tt, ff_hot and ss_cold): ota2's loops
   at 54.5 to 74.5 degrees in both phases, but the common-mode margin fell to 52 degrees and
   the resonator's phase-1 loop to 54.5 degrees at ff_hot.
2. ota2 12 squares with 9 um caps and ota1 6 squares with 15 um caps: integrator 2 settled in
   9.6 ns at ss_cold against 13.2 ns, but ota1 had 59.6 and 56.1 degrees in slow mode at ff_hot,
   and with ota2 so the resonator's phase-1 loop had 59.3 degrees in slow mode at ss_cold_bcs.
3. ota2 12 squares with 10 um caps: ota2's loops above 67 degrees in slow mode at ff_hot,
   ff_hot_low and ss_cold_bcs, but integrator 2 took 17 to 18 ns at ss_cold and ss_hot, with a
   2.8 ns tail. ota1 17 um caps: 66 degrees in slow mode at ff_hot, but integrator 1 took
   19.6 ns at ss_cold.

In the ``signoff sim`` and crossing runs of 2026-12-22 the values kept hold every loop at 62.1
degrees or more in both phases at the four corners and 64.7 or more at the three crossings, each
with one crossing of 0 dB. In the same integrator_step deck with phase 1 held for 200 ns, run
the same day at the four corners on the final cells, every output moves by under 0.001 mV
peak-to-peak in each 20 ns window from 20 ns into the hold on. In the whole-circuit runs of the
fresh-clone CI run of the same day, no state of the loop filter moves by more than 0.1 mV
peak-to-peak from 12 to 24 ns into any phase 1, at any corner.

Resonator swap short after the compensation change
--------------------------------------------------

With the OTAs compensated for both phases, the whole circuit fitted a resonator pole of 0.9862
at ss_cold against the row's 0.99 (0.9924 at tt, 0.9913 at ss_hot, 1.005 at ff_hot), and the
block's swap figure fell from 0.995 to 0.993 at ss_cold. Read from the run's waveforms, the
resonator's output after each phase-1 swap was 0.9886 times its value before it at ss_cold, and
phase 2 lost only 0.2% more. In the block deck at ss_cold the caps' summing-node side (keep)
opened 0.35 ns after phi2e fell, while the kick of the other phi2e switches had already moved
the summing nodes apart by about 2 mV for 0.35 V out; the loop, with its 100 MHz crossover,
could not pull them back in that time, and the difference carried across the swap. The smaller
nulling resistor let more of that kick through: with the same Miller caps, ota2 at 10, 14, 20,
28 and 48 squares gave swap figures of 0.9921, 0.9928, 0.9935, 0.9941 and 0.9947 at ss_cold.

The early controls of the swap switches now have 4 um pull-downs and 8 um pull-ups in place of
1 um and 2 um, and open the summing-node side 0.29 ns after phi2e at ss_cold. Attempts, each on
the integrator_step deck that signoff writes, at ss_cold and ff_hot:

1. ota2's nulling resistor at 20 or 28 squares: 0.9935 and 0.9941 at ss_cold, short of the old
   design's 0.995; these were not run on the ota bench, since above about 1/gm1 (13.5 squares
   at tt) the phase-1 loop gain levels off above 0 dB, as in the note above.
2. a-side swap switches of 4 um in place of 8 um, less charge of their own: 0.9956 at ss_cold
   but 1.0046 at ff_hot, and the resonator settled 1 ns later.
3. early-control devices two, three, four and six times as wide: 0.9953, 0.9962, 0.9966 and
   0.9971 at ss_cold, 1.0030, 1.0027, 1.0026 and 1.0026 at ff_hot. Four times is kept.

In the ``signoff sim`` runs of 2026-12-22 the whole circuit now fits a pole of 0.9979 (tt),
0.9973 (ss_cold), 0.9965 (ss_hot) and 1.0039 (ff_hot), with a phase-1 swap of 0.9997 at
ss_cold, and the block's swap figure reads 0.996 to 1.003 at the four corners and 0.9924 to
1.0029 at the three crossings.

Comparator offset at ff_hot
---------------------------

The comparator's offset at w had a sigma of 7.93 mV at ff_hot over the 30 fixed-seed samples of
the comparator bench, against 6 mV (5.00 at tt, 2.93 at ss_cold, 3.58 at ss_hot); the row had
been run at tt alone. Sample by sample ff_hot read about 1.5 times tt. The tail is a switch, so
the pairs' overdrive follows the supply (their source sat 1.16 V up at tt and 1.28 V at ff_hot
0.5 ns into the decision), and their gain ahead of the latch falls at 1.32 V. Runs at ff_hot with
mismatch on one group at a time gave 2.6 mV from the pairs, 4.0 mV from the latch PMOS, 2.9 mV
from the latch NMOS and 3.6 mV from the resets, which conduct the pairs' current for a moment
after the tail opens.

The resets are now 1u/0.5u and the latch NMOS 4u/2u, so x and y rise further on the pairs'
difference before the latch regenerates. ``signoff sim`` with 30 samples on 2026-12-22: 3.83,
2.74, 3.13 and 5.46 mV at tt, ss_cold, ss_hot and ff_hot. The flash thresholds stay within
0.133 LSB (0.102 before, at ss_hot). The comparator bench with a cycle of plus or minus 40 mV at
the input before each decision of its search reads the trip point after a positive cycle 0.13,
0.05, 0.05 and -0.25 mV from the one after a negative cycle (0.22, 0.10, 0.12 and 0.23 mV
before), within the search's last step of 0.12 mV at w. The decision on 15 mV at w takes 3.9
ns at ss_hot against 2.5. In the whole-circuit ``signoff sim`` run at ss_cold with the hand-over
still at 13 ns, the slowest comparator output crossed mid-rail 13.5 ns after phi1 rose and the
bench failed, the DAC controls differing from the code in 2 of 275 cycles; the bench now hands
the decisions over at 16 ns and keeps its breakpoints to 15 ns. In the fresh-clone CI run of
2026-12-22 all four corners ran through, and the slowest output at ss_cold crossed 14.1 ns after
phi1 rose.

Attempts, each on the decks that ``signoff sim`` writes, at ff_hot with the product's 30 draws
and with the flash bench at the four corners:

1. A weak tail, 1u/0.2u in triode, which takes two thirds of the supply's rise: 4.1 mV at
   ff_hot and 2.9 mV at tt, but the top and bottom thresholds moved 0.43 LSB at tt. At the
   lower overdrive the small difference between the common modes of w and of the taps weighs
   far more. 2u/0.13u gave 6.2 mV and 0.18 LSB at tt.
2. 20 fF of MIM on dp and dn, a longer integration: 5.9 mV, 5.0 mV with 1 um resets, but the
   thresholds moved 0.16 to 0.23 LSB at tt, ss_cold and ss_hot.
3. Resets of 1u/2u on dp and dn: 5.4 mV, 4.7 mV with a 6u/1.5u latch NMOS, but 0.164 LSB at
   ss_hot. Latch PMOS of 12u to 32u by 0.18u to 0.5u gave 7.5 to 10.2 mV.
4. A latch NMOS of 4u/3u with the 0.5 um resets: 5.10 mV at ff_hot and 0.140 LSB, but the
   decision on 15 mV at ss_hot took 5.4 ns, the memory at ff_hot was -0.61 mV, and the
   whole-circuit run at ss_hot failed, its DAC controls differing from the code in 29 cycles.

The first trials gave the devices no junction areas, which sends the kit's wrapper down another
branch and draws other mismatch values, so their sigmas were not comparable with the product's.
Every figure above is from decks with the junction areas written out.

At the ss_cold_bcs crossing, outside CI, the flash bench with these comparators stopped with a
timestep too small at its second strobe (node ladder_21), after 1656 warnings that the ladder's
rppd resistors saw voltages past their vmax (7 with the earlier comparator,
which ran through). It stays open in the pending list.

Resonator's full-scale step slow at ss_hot
------------------------------------------

Top-level runs of 2026-12-21 outside the project's benches, on the OTAs' earlier compensation,
with the drawn DAC on integrator 1's summing nodes and each output's final value taken from a
75 ns phase 2, gave integrator 1 20.9 ns and the resonator 21.9 ns at ss_hot for steps from zero
to full scale, against 20 ns. The integrator_step bench had passed them: it took the final value
at the end of the same phase, so the error still decaying then was not counted; it loaded
integrator 1 with 16 lumped DAC halves in place of the drawn DAC and its wiring; and it stepped
each output only from -FS/2 to +FS/2. The bench now has all three: the extracted DAC with its
60 fF of routing on the summing nodes, every measured phase 2 lengthened to 75 ns, and each
integrator stepped from zero to full scale of each sign besides the earlier step. In its
``signoff sim`` runs of 2026-12-22 the resonator, stepping from 0 to +0.70 V while integrator 1
went on from +0.35 to +0.70 V, took 21.59 ns at ss_hot (21.46 ns for the negative step);
integrator 1 took at most 18.68 ns and integrator 2 15.69 ns, and the worst at tt, ss_cold and
ff_hot were 13.05, 18.82 and 15.51 ns.

The resonator settled a half-scale step in under 10 ns, so the full-scale output itself slowed
it. Its output-side PMOS switches had their wells on their plates. In either orientation the
plate of the open switch sits at one output through the closed one, while its other side sits at
the other output, so beyond about +-0.5 V differential its p+ to well junction conducts from the
higher output into the lower. At 85 C and 0.70 V this loaded the OTA: the first-stage difference
that holds the output rose from 29 mV (integrator 2, same OTA, same output) to 48 mV, and the
last 10 mV decayed with a time constant of about 4 ns against 2.4 ns in integrator 2.

Runs of 2026-12-22 and 23 on the ss_hot deck that ``signoff sim`` writes, the resonator's step
alone, each read by the error left 20 ns into the phase (1.1 mV as it stood): vdda at 1.2 V, 1.0
mV; the second stage's cascodes driven fully on, 1.4 mV; 2 pF on ota2's bias line and 1 pF on
each cascode gate, 1.1 mV; the summation's load taken off the resonator, 3.0 mV; output switches
three times as wide, 0.7 mV; wells on vdda, 0.3 mV the other way, settled in 13.9 ns.

Attempts, each with the integrator_step and ota benches:

1. Wells on vdda: the resonator took 13.95 ns at ss_hot, but at ss_cold the phase margin of
   the resonator's loop in phase 1 fell from 72.7 to 60.9 degrees, because the body effect
   weakens the PMOS near mid-rail, where the NMOS is near threshold too. Not kept.
2. Wells on vcm, kept: no junction sees more than the 0.35 V of a full-scale output, and the
   PMOS has no body effect at mid-rail. In the fresh-clone CI run of 2026-12-23 the worst step
   took 13.05, 18.82, 18.65 and 14.50 ns at tt, ss_cold, ss_hot and ff_hot, the resonator's
   full-scale steps 6.7, 18.2, 13.9 and 14.4 ns, and the ota bench's worst phase margin read
   67.2, 73.4, 70.7 and 62.1 degrees with the gains unchanged. In the crossing runs of
   2026-12-23 the worst step took 15.6, 13.3 and 18.2 ns at ss_cold_bcs, ff_hot_low and
   ff_hot_wcs.

Moving the wells off the plates costs some of the resonator's swap. On the ss_hot deck of
integrator_step (2026-12-23) the block's swap figure read 0.9947 with the wells on vcm, 0.9948
on vdda and 0.9973 on the plates; which junction helped the swap was not run apart. In the
fresh-clone CI run of 2026-12-23 the whole circuit's pole read 0.9951, 0.9960, 0.9943 and 1.0034
at tt, ss_cold, ss_hot and ff_hot, against 0.9965, 0.9975, 0.9964 and 1.0040 in the CI run
before (the row allows 0.99 to 1.01).

The worst step is now integrator 1's, from 0 to +FS at ss_hot and from +FS/2 to -FS/2 at
ss_cold. A step of the input during a measured phase 2 moved integrator 1's output by over
0.7 mV through the open sampling switches, so the bench changes its input only outside those
phases.
