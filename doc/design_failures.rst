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
