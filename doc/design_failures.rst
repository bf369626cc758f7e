Design failures
===============

Each note gives what failed, its cause and the fix. The runs named are block benches at the
corner given.

Bootstrap bottom plate dips below ground
----------------------------------------

At ff_hot the boost capacitor's bottom plate floated while the switch gate charged at turn-on,
and dipped to -0.19 V, which put 1.51 V across the gate and source of the kick device. The device
that ties the bottom plate to the input (MI) was widened from 2 um to 4 um, which cut the dip to
-0.09 V. A phi-gated device that held the bottom plate on the input also removed the dip, but it
leaked the boost charge through the top-plate charger, so it was taken out again.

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
w = 0.16 V as code 9 where code 12 or 13 was due. This is open; see the pending list.
