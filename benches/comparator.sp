Comparator thresholds and offset on the flash with its summation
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

* phases at 20 MHz with 200 ps edges
* The strobe rises 9.5 ns after phi1 and falls with it; the flash takes its complement.
Vphi1 phi1 0 PULSE(0 {vddd} 0.5n 0.2n 0.2n 23.8n 50n)
Vphi1b phi1b 0 PULSE({vddd} 0 0.5n 0.2n 0.2n 23.8n 50n)
Vphi2 phi2 0 PULSE(0 {vddd} 26n 0.2n 0.2n 23.4n 50n)
Vphi2b phi2b 0 PULSE({vddd} 0 26n 0.2n 0.2n 23.4n 50n)
Vphi2e phi2e 0 PULSE(0 {vddd} 26n 0.2n 0.2n 23n 50n)
Vstrobeb strobeb 0 PULSE({vddd} 0 10n 0.2n 0.2n 14.3n 50n)

* successive approximation of three trip points in turn: top, middle, bottom comparator
* Each search makes nine decisions, with a step that halves from 1 LSB at the input, so
* it spans 2 LSB either side of the nominal threshold.
Vstep step 0 PWL(0n 0.09333 85n 0.09333 85.1n 0.046665 135n 0.046665 135.1n 0.0233325 185n 0.0233325
+ 185.1n 0.0116662 235n 0.0116662 235.1n 0.00583312 285n 0.00583312 285.1n 0.00291656
+ 335n 0.00291656 335.1n 0.00145828 385n 0.00145828 385.1n 0.000729141 435n 0.000729141
+ 435.1n 0.00036457 485n 0.00036457 485.1n 0.09333 535n 0.09333 535.1n 0.046665
+ 585n 0.046665 585.1n 0.0233325 635n 0.0233325 635.1n 0.0116662 685n 0.0116662
+ 685.1n 0.00583312 735n 0.00583312 735.1n 0.00291656 785n 0.00291656 785.1n 0.00145828
+ 835n 0.00145828 835.1n 0.000729141 885n 0.000729141 885.1n 0.00036457 935n 0.00036457
+ 935.1n 0.09333 985n 0.09333 985.1n 0.046665 1035n 0.046665 1035.1n 0.0233325
+ 1085n 0.0233325 1085.1n 0.0116662 1135n 0.0116662 1135.1n 0.00583312 1185n 0.00583312
+ 1185.1n 0.00291656 1235n 0.00291656 1235.1n 0.00145828 1285n 0.00145828
+ 1285.1n 0.000729141 1335n 0.000729141 1335.1n 0.00036457)
Vwindow window 0 PWL(0n 0 70n 0 70.1n 1 71.9n 1 72n 0 120n 0 120.1n 1 121.9n 1 122n 0 170n 0 170.1n 1
+ 171.9n 1 172n 0 220n 0 220.1n 1 221.9n 1 222n 0 270n 0 270.1n 1 271.9n 1 272n 0 320n 0
+ 320.1n 1 321.9n 1 322n 0 370n 0 370.1n 1 371.9n 1 372n 0 420n 0 420.1n 1 421.9n 1 422n 0
+ 470n 0 470.1n 1 471.9n 1 472n 0 520n 0 520.1n 1 521.9n 1 522n 0 570n 0 570.1n 1 571.9n 1
+ 572n 0 620n 0 620.1n 1 621.9n 1 622n 0 670n 0 670.1n 1 671.9n 1 672n 0 720n 0 720.1n 1
+ 721.9n 1 722n 0 770n 0 770.1n 1 771.9n 1 772n 0 820n 0 820.1n 1 821.9n 1 822n 0 870n 0
+ 870.1n 1 871.9n 1 872n 0 920n 0 920.1n 1 921.9n 1 922n 0 970n 0 970.1n 1 971.9n 1 972n 0
+ 1020n 0 1020.1n 1 1021.9n 1 1022n 0 1070n 0 1070.1n 1 1071.9n 1 1072n 0 1120n 0 1120.1n 1
+ 1121.9n 1 1122n 0 1170n 0 1170.1n 1 1171.9n 1 1172n 0 1220n 0 1220.1n 1 1221.9n 1 1222n 0
+ 1270n 0 1270.1n 1 1271.9n 1 1272n 0 1320n 0 1320.1n 1 1321.9n 1 1322n 0 1370n 0 1370.1n 1
+ 1371.9n 1 1372n 0)
Vselecttop selecttop 0 PWL(0n 1 472.5n 1 472.7n 0)
Vselectmiddle selectmiddle 0 PWL(0n 0 472.5n 0 472.7n 1 922.5n 1 922.7n 0)
Vselectbottom selectbottom 0 PWL(0n 0 922.5n 0 922.7n 1 1372.5n 1 1372.7n 0)
Bheldtop 0 heldtop I = 1p * v(step) * v(window) * v(selecttop) / 1.9n * tanh(-10 * (2 * v(t14) / v(vddd) - 1))
Cheldtop heldtop 0 1p
Rheldtop heldtop 0 1T
Bheldmiddle 0 heldmiddle I = 1p * v(step) * v(window) * v(selectmiddle) / 1.9n * tanh(-10 * (2 * v(t7) / v(vddd) - 1))
Cheldmiddle heldmiddle 0 1p
Rheldmiddle heldmiddle 0 1T
Bheldbottom 0 heldbottom I = 1p * v(step) * v(window) * v(selectbottom) / 1.9n * tanh(-10 * (2 * v(t0) / v(vddd) - 1))
Cheldbottom heldbottom 0 1p
Rheldbottom heldbottom 0 1T

* input from 1 kohm a side, nominal thresholds at +-14/15 FS
Bud ud 0 V = v(selecttop) * (0.65333 + v(heldtop)) + v(selectmiddle) * v(heldmiddle) + v(selectbottom) * (-0.65333 + v(heldbottom))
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
XSUM up un i1p i1n i2p i2n rp rn wp wn vrefp phi1 phi1b phi2 phi2b phi2e vdda vssa summer
XFLASH wp wn vrefp vrefn phi1b strobeb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddd vssa flash
XCWP wp vssa cparasitic c=20f
XCWN wn vssa cparasitic c=20f
XCT0 t0 vssa cparasitic c=5f
XCT7 t7 vssa cparasitic c=5f
XCT14 t14 vssa cparasitic c=5f

.control
save wp wn ud t0 t7 t14 heldtop heldmiddle heldbottom xflash.tap7 xflash.tapm7 xflash.tap0
tran 1n 1375n

* trip points after the last update of each search
meas tran toptrip find v(heldtop) at=1374n
meas tran middletrip find v(heldmiddle) at=1374n
meas tran bottomtrip find v(heldbottom) at=1374n

* gain of the input to w, read before the strobes at the two ends of the range
let wdiff = v(wp) - v(wn)
let wcm = (v(wp) + v(wn)) / 2
meas tran wtop find wdiff at=459.5n
meas tran utop find v(ud) at=459.5n
meas tran wbottom find wdiff at=1359.5n
meas tran ubottom find v(ud) at=1359.5n
meas tran wcm_v find wcm at=909.5n
meas tran tapcm_v find v(xflash.tap0) at=909.5n
meas tran wcmkick_v find wcm at=911n
meas tran tapcmkick_v find v(xflash.tap0) at=911n
let gain = (wtop - wbottom) / (utop - ubottom)
let lsb = 0.7 * 2 / 15
let top_error_lsb = toptrip / lsb
let middle_error_lsb = middletrip / lsb
let bottom_error_lsb = bottomtrip / lsb
let offset_mv = 1000 * gain * middletrip
print gain top_error_lsb middle_error_lsb bottom_error_lsb offset_mv wcm_v tapcm_v wcmkick_v tapcmkick_v
.endc
.end
