Comparator offset at w through its summation

.param osr32=0

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0

* references behind 10 ohm, decoupled as on chip
Vrefpsource vrefpsource 0 0.9
Rrefp vrefpsource vrefp 10
XCREFP vrefp vssa cap_cmim w=80u l=80u
Vrefnsource vrefnsource 0 0.2
Rrefn vrefnsource vrefn 10
XCREFN vrefn vssa cap_cmim w=80u l=80u
Vcmsource vcmsource 0 0.55
Rcm vcmsource vcm 10
XCCM vcm vssa cap_cmim w=80u l=80u

* phases with 200 ps edges as the clock generator makes them, clock edge at 5 ns
* Sources stand in for the clock generator to keep a sample near 7 s of CPU. The strobe
* falls 5.7 ns after phi2, later than w settles at ss_cold. strobeb falls in 0.5 ns, 0.4 ns
* from 90% to 10%, as the clock generator drives the fifteen comparators at tt and ff_hot
* (0.5 ns at ss_cold and ss_hot).
Vphi2e phi2e 0 PULSE(0 {vddd} 30.5n 0.2n 0.2n 24.3n 50n)
Vphi2 phi2 0 PULSE(0 {vddd} 30.9n 0.2n 0.2n 24.1n 50n)
Vphi2b phi2b 0 PULSE({vddd} 0 30.9n 0.2n 0.2n 24.1n 50n)
Vphi1 phi1 0 PULSE(0 {vddd} 5.9n 0.2n 0.2n 24.1n 50n)
Vphi1b phi1b 0 PULSE({vddd} 0 5.9n 0.2n 0.2n 24.1n 50n)
Vstrobeb strobeb 0 PULSE({vddd} 0 11n 0.5n 0.2n 18.5n 50n)

* successive approximation of the trip point at the input, 7 decisions
* The step halves from 40 mV, so the search spans 79 mV at the input, 30 mV at w, and
* resolves 0.62 mV at the input.
Vstep step 0 PWL(0n 0.04 74n 0.04 74.5n 0.02 124n 0.02 124.5n 0.01 174n 0.01 174.5n 0.005
+ 224n 0.005 224.5n 0.0025 274n 0.0025 274.5n 0.00125 324n 0.00125 324.5n 0.000625)
Vwindow window 0 PWL(0n 0 70n 0 70.5n 1 72.5n 1 73n 0 120n 0 120.5n 1 122.5n 1 123n 0 170n 0
+ 170.5n 1 172.5n 1 173n 0 220n 0 220.5n 1 222.5n 1 223n 0 270n 0 270.5n 1 272.5n 1 273n 0
+ 320n 0 320.5n 1 322.5n 1 323n 0 370n 0 370.5n 1 372.5n 1 373n 0)
Bheld 0 held I = 1p * v(step) * v(window) / 2.5n * tanh(-10 * (2 * v(q) / v(vddd) - 1))
Cheld held 0 1p
Rheld held 0 1T

* input from 1 kohm a side
Bup usp 0 V = 0.55 + v(held) / 2
Bun usn 0 V = 0.55 - v(held) / 2
Rup usp up 1k
Run usn un 1k

* loop filter outputs parked at vcm through an OTA's output resistance
Ri1p vcm i1p 100
Ri1n vcm i1n 100
Ri2p vcm i2p 100
Ri2n vcm i2n 100
Rrp vcm rp 100
Rrn vcm rn 100
XCI1P i1p vssa cap_cmim w=25u l=25u
XCI1N i1n vssa cap_cmim w=25u l=25u
XCI2P i2p vssa cap_cmim w=25u l=25u
XCI2N i2n vssa cap_cmim w=25u l=25u
XCRP rp vssa cap_cmim w=25u l=25u
XCRN rn vssa cap_cmim w=25u l=25u

* summation with the top level's wiring
XSUM up un i1p i1n i2p i2n rp rn wp wn wreset vrefp vrefn phi1 phi1b phi2 phi2b phi2e vdda vssa summer
XCWP wp vssa cparasitic c=20f
XCWN wn vssa cparasitic c=20f

* ladder levels behind the ladder's own resistance: tap 0, the outer taps and the reset
Vcentre centresource 0 0.34
Rcentre centresource ladder0 3k
Vtop topsource 0 0.4625
Rtop topsource ladder7 3k
Vbottom bottomsource 0 0.2175
Rbottom bottomsource ladderm7 0.3k
Vreset resetsource 0 0.235
Rreset resetsource wreset 0.5k
XCRESET wreset vssa cap_cmim w=36.5u l=36.5u

* middle comparator on its sampled tap
XMS0 tap0 phi2e ladder0 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCT0 tap0 vssa cap_cmim w=16.3u l=16.3u
XCW0 tap0 vssa cparasitic c=5f
XQ wp wn tap0 tap0 strobeb q qb vddd vssa comparator
XCQ q vssa cparasitic c=5f
XCQB qb vssa cparasitic c=5f

* the other fourteen as their input pairs, tail and drain resets, seven on each side
* of w, on their sampled outer taps
XMS7 tap7 phi2e ladder7 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=7 mm_ok=0
XMSM7 tapm7 phi2e ladderm7 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u m=7 mm_ok=0
XCT7 tap7 vssa cap_cmim w=16.3u l=16.3u m=7
XCTM7 tapm7 vssa cap_cmim w=16.3u l=16.3u m=7
XCX7 tap7 tapm7 cap_cmim w=9.3u l=9.3u m=7
XCW7 tap7 vssa cparasitic c=35f
XCWM7 tapm7 vssa cparasitic c=35f
XLT ltail strobeb vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10.68u pd=10.68u m=14 mm_ok=0
XL1 ldp wp ltail vddd sg13_lv_pmos w=6u l=1u ng=2 as=1.53p ad=1.02p ps=9.36u pd=6.68u m=14 mm_ok=0
XL2 ldn wn ltail vddd sg13_lv_pmos w=6u l=1u ng=2 as=1.53p ad=1.02p ps=9.36u pd=6.68u m=14 mm_ok=0
XL3 ldp tapm7 ltail vddd sg13_lv_pmos w=6u l=1u ng=2 as=1.53p ad=1.02p ps=9.36u pd=6.68u m=7 mm_ok=0
XL4 ldn tap7 ltail vddd sg13_lv_pmos w=6u l=1u ng=2 as=1.53p ad=1.02p ps=9.36u pd=6.68u m=7 mm_ok=0
XL5 ldp tap7 ltail vddd sg13_lv_pmos w=6u l=1u ng=2 as=1.53p ad=1.02p ps=9.36u pd=6.68u m=7 mm_ok=0
XL6 ldn tapm7 ltail vddd sg13_lv_pmos w=6u l=1u ng=2 as=1.53p ad=1.02p ps=9.36u pd=6.68u m=7 mm_ok=0
XLR1 ldp strobeb vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=14 mm_ok=0
XLR2 ldn strobeb vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=14 mm_ok=0
XLCDP ldp vssa cparasitic c=28f
XLCDN ldn vssa cparasitic c=28f
XLCT ltail vssa cparasitic c=56f

.control
save wp wn held q
tran 1n 415n

* w before the strobe with the input at the trip point
let wdiff = v(wp) - v(wn)
meas tran trip find v(held) at=414n
meas tran wtrip find wdiff at=410.5n
let offset_mv = 1000 * wtrip
print offset_mv
.endc
.end
