* comparator offset referred to w

.param osr32=0

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0

* references behind 10 ohm, decoupled as on chip
Vcmsource vcmsource 0 0.55
Rcm vcmsource vcm 10
XCDCM vcm vssa cap_cmim w=115u l=115u
Vrefnsource vrefnsource 0 0.2
Rrefn vrefnsource vrefn 10
XCDRN vrefn vssa cap_cmim w=40u l=40u m=4

* middle ladder tap, Thevenin equivalent of the flash ladder
Vtapsource tapsource 0 0.55
Rtap tapsource tap 9.45k
XCTAP tap vssa cap_cmim w=18.25u l=18.25u

* other taps for the loading comparators, two ladder units a step
Vtapp1 tapp1 0 0.56667
Vtapp2 tapp2 0 0.58333
Vtapp3 tapp3 0 0.6
Vtapp4 tapp4 0 0.61667
Vtapp5 tapp5 0 0.63333
Vtapp6 tapp6 0 0.65
Vtapp7 tapp7 0 0.66667
Vtapm1 tapm1 0 0.53333
Vtapm2 tapm2 0 0.51667
Vtapm3 tapm3 0 0.5
Vtapm4 tapm4 0 0.48333
Vtapm5 tapm5 0 0.46667
Vtapm6 tapm6 0 0.45
Vtapm7 tapm7 0 0.43333

* phases with the clock generator's delays at a 30 ns period, 200 ps edges
* a shorter period than in the loop keeps the run short and still settles the input
Vphi1 phi1 0 PULSE(0 {vddd} 1.44n 0.2n 0.2n 14.11n 30n)
Vphi1b phi1b 0 PULSE({vddd} 0 1.44n 0.2n 0.2n 14.11n 30n)
Vphi1e phi1e 0 PULSE(0 {vddd} 1.44n 0.2n 0.2n 13.6n 30n)
Vphi1eb phi1eb 0 PULSE({vddd} 0 1.44n 0.2n 0.2n 13.6n 30n)
Vphi2 phi2 0 PULSE(0 {vddd} 16.4n 0.2n 0.2n 14.17n 30n)
Vphi2b phi2b 0 PULSE({vddd} 0 16.4n 0.2n 0.2n 14.17n 30n)
Vphi2e phi2e 0 PULSE(0 {vddd} 16.4n 0.2n 0.2n 13.66n 30n)
Vphi2eb phi2eb 0 PULSE({vddd} 0 16.4n 0.2n 0.2n 13.66n 30n)
Vstrobe strobe 0 PULSE(0 {vddd} 1.74n 0.2n 0.2n 13.58n 30n)

* successive approximation of the trip point
* each decision moves the held test value by a step that halves every cycle
Vstep step 0 PWL(0 0.1 40n 0.1 40.2n 0.05 70n 0.05 70.2n 0.025 100n 0.025 100.2n 0.0125
+ 130n 0.0125 130.2n 6.25m 160n 6.25m 160.2n 3.125m 190n 3.125m 190.2n 1.5625m 220n 1.5625m 220.2n 0.78125m
+ 250n 0.78125m 250.2n 0.390625m 280n 0.390625m 280.2n 0.1953125m 310n 0.1953125m 310.2n 0.09765625m)
Vwindow window 0 PULSE(0 1 36n 0.1n 0.1n 1.9n 30n)
Bupdate 0 held I = 1p * v(step) * v(window) / 2n * (v(q) > v(vddd) / 2 ? -1 : 1)
Cheld held 0 1p
Rheld held 0 1T

* input from 1 kohm a side
Vub ucm 0 0.55
Bup usp ucm V = v(held) / 2
Bun usn ucm V = -v(held) / 2
Rup usp up 1k
Run usn un 1k

* loop filter outputs parked at vcm through an output resistance
Ri1p vcm i1p 100
Ri1n vcm i1n 100
Ri2p vcm i2p 100
Ri2n vcm i2n 100
Rrp vcm rp 100
Rrn vcm rn 100

* summation, the middle comparator and the gate load of the other fourteen
XSUM up un i1p i1n i2p i2n rp rn wp wn vrefn phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb vdda vssa summer
XQ7 wp wn tap tap strobe q qb vddd vssa comparator
Cq q vssa 5f
Cqb qb vssa 5f
XL0 wp wn tapm7 tapp7 strobe vddd vssa inputload
XL1 wp wn tapm6 tapp6 strobe vddd vssa inputload
XL2 wp wn tapm5 tapp5 strobe vddd vssa inputload
XL3 wp wn tapm4 tapp4 strobe vddd vssa inputload
XL4 wp wn tapm3 tapp3 strobe vddd vssa inputload
XL5 wp wn tapm2 tapp2 strobe vddd vssa inputload
XL6 wp wn tapm1 tapp1 strobe vddd vssa inputload
XL8 wp wn tapp1 tapm1 strobe vddd vssa inputload
XL9 wp wn tapp2 tapm2 strobe vddd vssa inputload
XL10 wp wn tapp3 tapm3 strobe vddd vssa inputload
XL11 wp wn tapp4 tapm4 strobe vddd vssa inputload
XL12 wp wn tapp5 tapm5 strobe vddd vssa inputload
XL13 wp wn tapp6 tapm6 strobe vddd vssa inputload
XL14 wp wn tapp7 tapm7 strobe vddd vssa inputload

* input pairs and tail of one comparator, sizes copied from the comparator cell
.subckt inputload inp inn refp refn clk vddd vssa
XMCP clkb clk vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMCN clkb clk vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMT tail clkb vddd vddd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM1 dp inp tail vddd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM2 dn inn tail vddd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM3 dp refn tail vddd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM4 dn refp tail vddd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMR1 dp clkb vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
XMR2 dn clkb vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u
.ends

.control
save q wp wn held
tran 0.1n 343n

* gain from the first two decisions, w read just before the strobe
let wdiff = v(wp) - v(wn)
meas tran wzero find wdiff at=31.7n
meas tran wstep find wdiff at=61.7n
meas tran ustep find v(held) at=61.7n
meas tran trip find v(held) at=342n
let gain = (wstep - wzero) / ustep
let offset_mv = 1000 * gain * trip
print gain offset_mv
.endc
.end
