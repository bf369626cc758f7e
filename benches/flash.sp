Flash transient over 100 strobes with the summation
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
Vphi1 phi1 0 PULSE(0 {vddd} 0.5n 0.2n 0.2n 23.8n 50n)
Vphi1b phi1b 0 PULSE({vddd} 0 0.5n 0.2n 0.2n 23.8n 50n)
Vphi2 phi2 0 PULSE(0 {vddd} 26n 0.2n 0.2n 23.4n 50n)
Vphi2b phi2b 0 PULSE({vddd} 0 26n 0.2n 0.2n 23.4n 50n)
Vphi2e phi2e 0 PULSE(0 {vddd} 26n 0.2n 0.2n 23n 50n)
Vstrobeb strobeb 0 PULSE({vddd} 0 10n 0.2n 0.2n 14.3n 50n)

* input levels from a fixed seed, uniform over 0.9 FS, changed in phi1 of each cycle
Vud ud 0 PWL(0n -0.4607 22n -0.4607 22.2n 0.4378 72n 0.4378 72.2n 0.3324 122n 0.3324
+ 122.2n -0.3086 172n -0.3086 172.2n -0.0058 222n -0.0058 222.2n -0.0636 272n -0.0636
+ 272.2n 0.191 322n 0.191 322.2n 0.3638 372n 0.3638 372.2n -0.5117 422n -0.5117
+ 422.2n -0.5943 472n -0.5943 472.2n 0.4231 522n 0.4231 522.2n -0.0847 572n -0.0847
+ 572.2n 0.3305 622n 0.3305 622.2n -0.6273 672n -0.6273 672.2n -0.0688 722n -0.0688
+ 722.2n 0.2791 772n 0.2791 772.2n -0.3418 822n -0.3418 822.2n 0.561 872n 0.561
+ 872.2n 0.5058 922n 0.5058 922.2n -0.5915 972n -0.5915 972.2n -0.5979 1022n -0.5979
+ 1022.2n 0.0522 1072n 0.0522 1072.2n 0.5533 1122n 0.5533 1122.2n -0.1497 1172n -0.1497
+ 1172.2n -0.3571 1222n -0.3571 1222.2n -0.0981 1272n -0.0981 1272.2n -0.5934 1322n -0.5934
+ 1322.2n -0.3507 1372n -0.3507 1372.2n -0.0783 1422n -0.0783 1422.2n -0.0053 1472n -0.0053
+ 1472.2n -0.3363 1522n -0.3363 1522.2n -0.3391 1572n -0.3391 1572.2n -0.3543 1622n -0.3543
+ 1622.2n -0.0509 1672n -0.0509 1672.2n -0.2649 1722n -0.2649 1722.2n -0.6029 1772n -0.6029
+ 1772.2n 0.4253 1822n 0.4253 1822.2n 0.0711 1872n 0.0711 1872.2n 0.1793 1922n 0.1793
+ 1922.2n -0.3958 1972n -0.3958 1972.2n 0.6206 2022n 0.6206 2022.2n 0.4535 2072n 0.4535
+ 2072.2n -0.4777 2122n -0.4777 2122.2n -0.2108 2172n -0.2108 2172.2n 0.2791 2222n 0.2791
+ 2222.2n 0.2661 2272n 0.2661 2272.2n 0.5499 2322n 0.5499 2322.2n -0.0981 2372n -0.0981
+ 2372.2n 0.4158 2422n 0.4158 2422.2n 0.2146 2472n 0.2146 2472.2n -0.2478 2522n -0.2478
+ 2522.2n 0.1104 2572n 0.1104 2572.2n 0.4819 2622n 0.4819 2622.2n 0.4362 2672n 0.4362
+ 2672.2n 0.0067 2722n 0.0067 2722.2n 0.1121 2772n 0.1121 2772.2n -0.5865 2822n -0.5865
+ 2822.2n -0.3241 2872n -0.3241 2872.2n 0.3747 2922n 0.3747 2922.2n -0.108 2972n -0.108
+ 2972.2n -0.412 3022n -0.412 3022.2n 0.0615 3072n 0.0615 3072.2n 0.2558 3122n 0.2558
+ 3122.2n 0.2199 3172n 0.2199 3172.2n -0.1579 3222n -0.1579 3222.2n -0.0769 3272n -0.0769
+ 3272.2n 0.0106 3322n 0.0106 3322.2n 0.3508 3372n 0.3508 3372.2n 0.0264 3422n 0.0264
+ 3422.2n -0.1345 3472n -0.1345 3472.2n -0.013 3522n -0.013 3522.2n -0.5927 3572n -0.5927
+ 3572.2n -0.5752 3622n -0.5752 3622.2n 0.2563 3672n 0.2563 3672.2n 0.6088 3722n 0.6088
+ 3722.2n 0.1174 3772n 0.1174 3772.2n -0.1341 3822n -0.1341 3822.2n -0.4154 3872n -0.4154
+ 3872.2n 0.0028 3922n 0.0028 3922.2n 0.6074 3972n 0.6074 3972.2n 0.3409 4022n 0.3409
+ 4022.2n 0.0499 4072n 0.0499 4072.2n 0.454 4122n 0.454 4122.2n -0.3375 4172n -0.3375
+ 4172.2n 0.0174 4222n 0.0174 4222.2n 0.5701 4272n 0.5701 4272.2n 0.098 4322n 0.098
+ 4322.2n -0.0515 4372n -0.0515 4372.2n -0.2907 4422n -0.2907 4422.2n 0.0605 4472n 0.0605
+ 4472.2n 0.576 4522n 0.576 4522.2n -0.6228 4572n -0.6228 4572.2n 0.3574 4622n 0.3574
+ 4622.2n 0.4038 4672n 0.4038 4672.2n 0.4866 4722n 0.4866 4722.2n 0.303 4772n 0.303
+ 4772.2n 0.3895 4822n 0.3895 4822.2n 0.0235 4872n 0.0235 4872.2n 0.0773 4922n 0.0773
+ 4922.2n -0.0931 4972n -0.0931 4972.2n -0.5593)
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
tran 1n 5050n

* compare each code with the ideal quantiser of the tracked input
let code = (v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7) + v(t8) + v(t9) + v(t10) + v(t11) + v(t12) + v(t13) + v(t14)) / v(vddd)
let fs = 0.7
let strobes = 0
let code_errors = 0
let gross_errors = 0
let cycle = 1
while cycle <= 100
  let tread = cycle * 50n + 22n
  let tinput = cycle * 50n - 1n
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
  let strobes = strobes + 1
  let cycle = cycle + 1
end
print strobes code_errors gross_errors
.endc
.end
