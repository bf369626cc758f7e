Flash transient over 40 strobes with the summation and the clock generator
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

* input levels from a fixed seed, uniform over 0.9 FS, changed in phi1 of each cycle
Vud ud 0 PWL(0n -0.2771 20n -0.2771 20.2n -0.0490 70n -0.0490 70.2n -0.4766 120n -0.4766
+ 120.2n 0.0285 170n 0.0285 170.2n -0.1144 220n -0.1144 220.2n -0.5397 270n -0.5397
+ 270.2n -0.5053 320n -0.5053 320.2n 0.6127 370n 0.6127 370.2n 0.2445 420n 0.2445
+ 420.2n -0.0647 470n -0.0647 470.2n 0.1766 520n 0.1766 520.2n -0.2892 570n -0.2892
+ 570.2n -0.2496 620n -0.2496 620.2n -0.5376 670n -0.5376 670.2n -0.5637 720n -0.5637
+ 720.2n 0.3874 770n 0.3874 770.2n 0.3948 820n 0.3948 820.2n -0.6237 870n -0.6237
+ 870.2n -0.2141 920n -0.2141 920.2n -0.5178 970n -0.5178 970.2n -0.0404 1020n -0.0404
+ 1020.2n 0.1483 1070n 0.1483 1070.2n 0.0643 1120n 0.0643 1120.2n -0.4611 1170n -0.4611
+ 1170.2n 0.2551 1220n 0.2551 1220.2n 0.1423 1270n 0.1423 1270.2n -0.0410 1320n -0.0410
+ 1320.2n -0.2556 1370n -0.2556 1370.2n 0.5272 1420n 0.5272 1420.2n -0.5249 1470n -0.5249
+ 1470.2n -0.4476 1520n -0.4476 1520.2n -0.1530 1570n -0.1530 1570.2n -0.3034 1620n -0.3034
+ 1620.2n 0.1464 1670n 0.1464 1670.2n 0.2451 1720n 0.2451 1720.2n 0.2569 1770n 0.2569
+ 1770.2n 0.3451 1820n 0.3451 1820.2n -0.4092 1870n -0.4092 1870.2n 0.3104 1920n 0.3104
+ 1920.2n -0.3200 1970n -0.3200 1970.2n 0.0454)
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
save vddd ud t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
tran 1n 2075n

* compare each code with the ideal quantiser of the level tracked before its strobe
let code = (v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) + v(t9) + v(t10) + v(t11) + v(t12) + v(t13) + v(t14)) / v(vddd)
let fs = 0.7
let strobes = 0
let code_errors = 0
let gross_errors = 0
let code_signature = 0
let cycle = 1
while cycle <= 40
  let tread = cycle * 50n + 27n
  let tinput = cycle * 50n - 10n
  meas tran got find code at=$&tread
  meas tran level find v(ud) at=$&tinput
  let ideal = 0
  let k = 0
  while k < 15
    if level > (2 * k - 14) / 15 * fs
      let ideal = ideal + 1
    end
    let k = k + 1
  end
  let miss = abs(got - ideal)
  if miss > 0.5
    let code_errors = code_errors + 1
  end
  if miss > 1.5
    let gross_errors = gross_errors + 1
  end
  let code_signature = code_signature + cycle * floor(got + 0.5)
  let strobes = strobes + 1
  let cycle = cycle + 1
end
let timepoints_per_strobe = length(time) / 41.4
print strobes code_errors gross_errors code_signature timepoints_per_strobe
.endc
.end
