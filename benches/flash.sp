Flash thresholds on the ladder with the summation and the clock generator
.include ../cells/flash.sp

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

* clock through 50 ohm with 200 ps edges, rising at 5 ns and every 50 ns after
Vclk clocksource 0 PULSE(0 {vddd} 5n 0.2n 0.2n 24.8n 50n)
Rclk clocksource clk 50
Xclock clk phi1 phi1b phi2 phi2b phi1e phi2e strobe strobeb vddd vssa clockgen

* rest of the top level's phase load as wiring
XCLphi1 phi1 vssa cparasitic c=1p
XCLphi1b phi1b vssa cparasitic c=1p
XCLphi2 phi2 vssa cparasitic c=0.7p
XCLphi2b phi2b vssa cparasitic c=0.7p
XCLphi1e phi1e vssa cparasitic c=0.5p
XCLphi2e phi2e vssa cparasitic c=0.4p

* successive approximation of the top, middle and bottom trip points in turn
* Each takes 6 decisions with a step that halves from 0.25 LSB at the input, so it
* resolves 0.0078 LSB within 0.49 LSB of the nominal threshold.
Vstep step 0 PWL(0n 0.02333333 74n 0.02333333 74.5n 0.01166667 124n 0.01166667
+ 124.5n 0.005833333 174n 0.005833333 174.5n 0.002916667 224n 0.002916667 224.5n 0.001458333
+ 274n 0.001458333 274.5n 0.0007291667 324n 0.0007291667 324.5n 0.02333333 374n 0.02333333
+ 374.5n 0.01166667 424n 0.01166667 424.5n 0.005833333 474n 0.005833333 474.5n 0.002916667
+ 524n 0.002916667 524.5n 0.001458333 574n 0.001458333 574.5n 0.0007291667 624n 0.0007291667
+ 624.5n 0.02333333 674n 0.02333333 674.5n 0.01166667 724n 0.01166667 724.5n 0.005833333
+ 774n 0.005833333 774.5n 0.002916667 824n 0.002916667 824.5n 0.001458333 874n 0.001458333
+ 874.5n 0.0007291667 924n 0.0007291667 924.5n 0.02333333)
Vwindow window 0 PWL(0n 0 70n 0 70.5n 1 72.5n 1 73n 0 120n 0 120.5n 1 122.5n 1 123n 0 170n 0
+ 170.5n 1 172.5n 1 173n 0 220n 0 220.5n 1 222.5n 1 223n 0 270n 0 270.5n 1 272.5n 1 273n 0
+ 320n 0 320.5n 1 322.5n 1 323n 0 370n 0 370.5n 1 372.5n 1 373n 0 420n 0 420.5n 1 422.5n 1
+ 423n 0 470n 0 470.5n 1 472.5n 1 473n 0 520n 0 520.5n 1 522.5n 1 523n 0 570n 0 570.5n 1
+ 572.5n 1 573n 0 620n 0 620.5n 1 622.5n 1 623n 0 670n 0 670.5n 1 672.5n 1 673n 0 720n 0
+ 720.5n 1 722.5n 1 723n 0 770n 0 770.5n 1 772.5n 1 773n 0 820n 0 820.5n 1 822.5n 1 823n 0
+ 870n 0 870.5n 1 872.5n 1 873n 0 920n 0 920.5n 1 922.5n 1 923n 0)
Vselecttop selecttop 0 PWL(0n 1 324n 1 324.5n 0)
Vselectmiddle selectmiddle 0 PWL(0n 0 324n 0 324.5n 1 624n 1 624.5n 0)
Vselectbottom selectbottom 0 PWL(0n 0 624n 0 624.5n 1)
Bheldtop 0 heldtop I = 1p * v(step) * v(window) * v(selecttop) / 2.5n * tanh(-10 * (2 * v(t14) / v(vddd) - 1))
Cheldtop heldtop 0 1p
Rheldtop heldtop 0 1T
Bheldmiddle 0 heldmiddle I = 1p * v(step) * v(window) * v(selectmiddle) / 2.5n * tanh(-10 * (2 * v(t7) / v(vddd) - 1))
Cheldmiddle heldmiddle 0 1p
Rheldmiddle heldmiddle 0 1T
Bheldbottom 0 heldbottom I = 1p * v(step) * v(window) * v(selectbottom) / 2.5n * tanh(-10 * (2 * v(t0) / v(vddd) - 1))
Cheldbottom heldbottom 0 1p
Rheldbottom heldbottom 0 1T

* the same search on an ideal comparator 0.123 LSB above the top threshold
* It samples its input at the end of phi2 and decides with the strobe.
Bheldcheck 0 heldcheck I = 1p * v(step) * v(window) * v(selecttop) / 2.5n * tanh(-10 * (2 * v(decidedcheck) - 1))
Cheldcheck heldcheck 0 1p
Rheldcheck heldcheck 0 1T
Bucheck ucheck 0 V = 0.653333 + v(heldcheck)
Strackcheck ucheck sampledcheck phi2 0 switchcheck
Csampledcheck sampledcheck 0 1p
Bcomparecheck comparedcheck 0 V = v(sampledcheck) > 0.664813 ? 1 : 0
Sdecidecheck comparedcheck decidedcheck strobe 0 switchcheck
Cdecidedcheck decidedcheck 0 1p
.model switchcheck sw vt=0.6 vh=0.05 ron=1 roff=1e12

* input from 1 kohm a side
Bud ud 0 V = v(selecttop) * (0.653333 + v(heldtop)) + v(selectmiddle) * (0.000000 + v(heldmiddle)) + v(selectbottom) * (-0.653333 + v(heldbottom))
Bup usp 0 V = 0.55 + v(ud) / 2
Bun usn 0 V = 0.55 - v(ud) / 2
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

* summation and flash with the top level's wiring
XSUM up un i1p i1n i2p i2n rp rn wp wn wreset vrefp vrefn phi1 phi1b phi2 phi2b phi2e vdda vssa summer
XFLASH wp wn wreset vrefp vrefn phi2e strobeb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddd vssa flash
XCWP wp vssa cparasitic c=20f
XCWN wn vssa cparasitic c=20f
XCT0 t0 vssa cparasitic c=5f
XCT1 t1 vssa cparasitic c=5f
XCT2 t2 vssa cparasitic c=5f
XCT3 t3 vssa cparasitic c=5f
XCT4 t4 vssa cparasitic c=5f
XCT5 t5 vssa cparasitic c=5f
XCT6 t6 vssa cparasitic c=5f
XCT7 t7 vssa cparasitic c=5f
XCT8 t8 vssa cparasitic c=5f
XCT9 t9 vssa cparasitic c=5f
XCT10 t10 vssa cparasitic c=5f
XCT11 t11 vssa cparasitic c=5f
XCT12 t12 vssa cparasitic c=5f
XCT13 t13 vssa cparasitic c=5f
XCT14 t14 vssa cparasitic c=5f

.control
save wp wn ud phi2 strobeb t0 t7 t14 heldtop heldmiddle heldbottom heldcheck
tran 1n 1005n

* trip points after the last update of each search
let lsb = 0.09333333
meas tran top_trip find v(heldtop) at=1004n
let top_error_lsb = top_trip / lsb
meas tran middle_trip find v(heldmiddle) at=1004n
let middle_error_lsb = middle_trip / lsb
meas tran bottom_trip find v(heldbottom) at=1004n
let bottom_error_lsb = bottom_trip / lsb
meas tran check_trip find v(heldcheck) at=1004n
let search_check_lsb = check_trip / lsb

* gain of the input to w just before the strobe at the top trip point
let wdiff = v(wp) - v(wn)
meas tran strobe_fall when v(strobeb)=0.5 fall=1 from=305n
let tgain = strobe_fall - 0.3n
meas tran wtop find wdiff at=tgain
meas tran utop find v(ud) at=tgain
let gain = wtop / utop

* settling of w from its reset to the top threshold
meas tran phi2_fall when v(phi2)=0.5 fall=1 from=102n
meas tran strobe_next when v(strobeb)=0.5 fall=1 from=102n
let tfinal = strobe_next - 0.2n
meas tran wfinal find wdiff at=tfinal
let werror = abs(wdiff - wfinal)
meas tran tsettled when werror=1e-4 fall=last from=phi2_fall to=tfinal
let w_settle_ns = 1e9 * (tsettled - phi2_fall)
let strobe_delay_ns = 1e9 * (strobe_next - phi2_fall)
print top_error_lsb middle_error_lsb bottom_error_lsb search_check_lsb gain w_settle_ns strobe_delay_ns
.endc
.end
