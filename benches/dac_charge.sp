* DAC charge per cycle, element by element

.param period=50n

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0

* references behind 10 ohm with on-chip decoupling
Vvrefp vrefpsource 0 0.9
Rvrefp vrefpsource vrefp 10
XCDvrefp vrefp vssa cap_cmim w=60u l=60u
Vvrefn vrefnsource 0 0.2
Rvrefn vrefnsource vrefn 10
XCDvrefn vrefn vssa cap_cmim w=60u l=60u
Vvcm vcmsource 0 0.55
Rvcm vcmsource vcm 10
XCDvcm vcm vssa cap_cmim w=60u l=60u
Vvcmi vcmisource 0 0.3
Rvcmi vcmisource vcmi 10
XCDvcmi vcmi vssa cap_cmim w=60u l=60u

* summing nodes held at vcmi by the ammeters
Vsump sump 0 0.3
Vsumn sumn 0 0.3

* count the charge of sump minus sumn on 1 pF, so that 1 mV is 1 fC
* The 1 Gohm keeps the operating point solvable; its current is added back from the integral.
Fsump 0 count Vsump 1
Fsumn count 0 Vsumn 1
Ccount count 0 1p
Rcount count 0 1e9

* clock and phases, with the rest of the modulator's load on the phases
Vclk clocksource 0 PULSE(0 {vddd} 5n 0.2n 0.2n {period/2-0.2n} {period})
Rclk clocksource clk 50
Xclock clk phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb strobe vddd vssa clockgen
XCLphi1 phi1 vssa cparasitic c=1p
XCLphi1b phi1b vssa cparasitic c=1p
XCLphi2 phi2 vssa cparasitic c=1p
XCLphi2b phi2b vssa cparasitic c=1p
XCLphi1e phi1e vssa cparasitic c=0.5p
XCLphi1eb phi1eb vssa cparasitic c=0.5p
XCLphi2e phi2e vssa cparasitic c=0.5p
XCLphi2eb phi2eb vssa cparasitic c=0.5p
XCLstrobe strobe vssa cparasitic c=0.3p

* element i at up in cycle i + 3, the reference at dn in cycle 21, idle in cycle 2
Vup0 up0source 0 PWL(0 0 160n 0 160.2n {vddd} 210n {vddd} 210.2n 0)
Rup0 up0source up0 100
Vup1 up1source 0 PWL(0 0 210n 0 210.2n {vddd} 260n {vddd} 260.2n 0)
Rup1 up1source up1 100
Vup2 up2source 0 PWL(0 0 260n 0 260.2n {vddd} 310n {vddd} 310.2n 0)
Rup2 up2source up2 100
Vup3 up3source 0 PWL(0 0 310n 0 310.2n {vddd} 360n {vddd} 360.2n 0)
Rup3 up3source up3 100
Vup4 up4source 0 PWL(0 0 360n 0 360.2n {vddd} 410n {vddd} 410.2n 0)
Rup4 up4source up4 100
Vup5 up5source 0 PWL(0 0 410n 0 410.2n {vddd} 460n {vddd} 460.2n 0)
Rup5 up5source up5 100
Vup6 up6source 0 PWL(0 0 460n 0 460.2n {vddd} 510n {vddd} 510.2n 0)
Rup6 up6source up6 100
Vup7 up7source 0 PWL(0 0 510n 0 510.2n {vddd} 560n {vddd} 560.2n 0)
Rup7 up7source up7 100
Vup8 up8source 0 PWL(0 0 560n 0 560.2n {vddd} 610n {vddd} 610.2n 0)
Rup8 up8source up8 100
Vup9 up9source 0 PWL(0 0 610n 0 610.2n {vddd} 660n {vddd} 660.2n 0)
Rup9 up9source up9 100
Vup10 up10source 0 PWL(0 0 660n 0 660.2n {vddd} 710n {vddd} 710.2n 0)
Rup10 up10source up10 100
Vup11 up11source 0 PWL(0 0 710n 0 710.2n {vddd} 760n {vddd} 760.2n 0)
Rup11 up11source up11 100
Vup12 up12source 0 PWL(0 0 760n 0 760.2n {vddd} 810n {vddd} 810.2n 0)
Rup12 up12source up12 100
Vup13 up13source 0 PWL(0 0 810n 0 810.2n {vddd} 860n {vddd} 860.2n 0)
Rup13 up13source up13 100
Vup14 up14source 0 PWL(0 0 860n 0 860.2n {vddd} 910n {vddd} 910.2n 0)
Rup14 up14source up14 100
Vup15 up15source 0 PWL(0 0 910n 0 910.2n {vddd} 960n {vddd} 960.2n 0)
Rup15 up15source up15 100
Vup16 up16source 0 PWL(0 0 960n 0 960.2n {vddd} 1010n {vddd} 1010.2n 0)
Rup16 up16source up16 100
Vup17 up17source 0 PWL(0 0 1010n 0 1010.2n {vddd} 1060n {vddd} 1060.2n 0)
Rup17 up17source up17 100
Vdn17 dn17source 0 PWL(0 0 1060n 0 1060.2n {vddd} 1110n {vddd} 1110.2n 0)
Rdn17 dn17source dn17 100
Vparked parked 0 0

Xdac sump sumn vrefp vrefn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17
+ parked parked parked parked parked parked parked parked parked parked parked parked parked parked parked parked parked dn17
+ vdda vddd vssa dac

.control
save v(count) v(phi2) v(xdac.bottom17p) v(xdac.bottom17n) i(Vddd) i(Vdda)
tran 1n 1155n

* measure one whole cycle from late phi1 to late phi1
meas tran charge_reference_start find v(count) at=1020n
meas tran charge_reference_end find v(count) at=1070n
meas tran charge_reference_leak integ v(count) from=1020n to=1070n
let charge_reference = (charge_reference_end - charge_reference_start)*1e-12 + charge_reference_leak/1e9
meas tran charge_idle_start find v(count) at=120n
meas tran charge_idle_end find v(count) at=170n
meas tran charge_idle_leak integ v(count) from=120n to=170n
let charge_idle = (charge_idle_end - charge_idle_start)*1e-12 + charge_idle_leak/1e9
meas tran charge_down_start find v(count) at=1070n
meas tran charge_down_end find v(count) at=1120n
meas tran charge_down_leak integ v(count) from=1070n to=1120n
let charge_down = (charge_down_end - charge_down_start)*1e-12 + charge_down_leak/1e9
meas tran charge0_start find v(count) at=170n
meas tran charge0_end find v(count) at=220n
meas tran charge0_leak integ v(count) from=170n to=220n
let charge0 = (charge0_end - charge0_start)*1e-12 + charge0_leak/1e9
meas tran charge1_start find v(count) at=220n
meas tran charge1_end find v(count) at=270n
meas tran charge1_leak integ v(count) from=220n to=270n
let charge1 = (charge1_end - charge1_start)*1e-12 + charge1_leak/1e9
meas tran charge2_start find v(count) at=270n
meas tran charge2_end find v(count) at=320n
meas tran charge2_leak integ v(count) from=270n to=320n
let charge2 = (charge2_end - charge2_start)*1e-12 + charge2_leak/1e9
meas tran charge3_start find v(count) at=320n
meas tran charge3_end find v(count) at=370n
meas tran charge3_leak integ v(count) from=320n to=370n
let charge3 = (charge3_end - charge3_start)*1e-12 + charge3_leak/1e9
meas tran charge4_start find v(count) at=370n
meas tran charge4_end find v(count) at=420n
meas tran charge4_leak integ v(count) from=370n to=420n
let charge4 = (charge4_end - charge4_start)*1e-12 + charge4_leak/1e9
meas tran charge5_start find v(count) at=420n
meas tran charge5_end find v(count) at=470n
meas tran charge5_leak integ v(count) from=420n to=470n
let charge5 = (charge5_end - charge5_start)*1e-12 + charge5_leak/1e9
meas tran charge6_start find v(count) at=470n
meas tran charge6_end find v(count) at=520n
meas tran charge6_leak integ v(count) from=470n to=520n
let charge6 = (charge6_end - charge6_start)*1e-12 + charge6_leak/1e9
meas tran charge7_start find v(count) at=520n
meas tran charge7_end find v(count) at=570n
meas tran charge7_leak integ v(count) from=520n to=570n
let charge7 = (charge7_end - charge7_start)*1e-12 + charge7_leak/1e9
meas tran charge8_start find v(count) at=570n
meas tran charge8_end find v(count) at=620n
meas tran charge8_leak integ v(count) from=570n to=620n
let charge8 = (charge8_end - charge8_start)*1e-12 + charge8_leak/1e9
meas tran charge9_start find v(count) at=620n
meas tran charge9_end find v(count) at=670n
meas tran charge9_leak integ v(count) from=620n to=670n
let charge9 = (charge9_end - charge9_start)*1e-12 + charge9_leak/1e9
meas tran charge10_start find v(count) at=670n
meas tran charge10_end find v(count) at=720n
meas tran charge10_leak integ v(count) from=670n to=720n
let charge10 = (charge10_end - charge10_start)*1e-12 + charge10_leak/1e9
meas tran charge11_start find v(count) at=720n
meas tran charge11_end find v(count) at=770n
meas tran charge11_leak integ v(count) from=720n to=770n
let charge11 = (charge11_end - charge11_start)*1e-12 + charge11_leak/1e9
meas tran charge12_start find v(count) at=770n
meas tran charge12_end find v(count) at=820n
meas tran charge12_leak integ v(count) from=770n to=820n
let charge12 = (charge12_end - charge12_start)*1e-12 + charge12_leak/1e9
meas tran charge13_start find v(count) at=820n
meas tran charge13_end find v(count) at=870n
meas tran charge13_leak integ v(count) from=820n to=870n
let charge13 = (charge13_end - charge13_start)*1e-12 + charge13_leak/1e9
meas tran charge14_start find v(count) at=870n
meas tran charge14_end find v(count) at=920n
meas tran charge14_leak integ v(count) from=870n to=920n
let charge14 = (charge14_end - charge14_start)*1e-12 + charge14_leak/1e9
meas tran charge15_start find v(count) at=920n
meas tran charge15_end find v(count) at=970n
meas tran charge15_leak integ v(count) from=920n to=970n
let charge15 = (charge15_end - charge15_start)*1e-12 + charge15_leak/1e9
meas tran charge16_start find v(count) at=970n
meas tran charge16_end find v(count) at=1020n
meas tran charge16_leak integ v(count) from=970n to=1020n
let charge16 = (charge16_end - charge16_start)*1e-12 + charge16_leak/1e9

* print each element against the reference
let charge_ratio = charge0/charge_reference
print charge_ratio
let charge_ratio = charge1/charge_reference
print charge_ratio
let charge_ratio = charge2/charge_reference
print charge_ratio
let charge_ratio = charge3/charge_reference
print charge_ratio
let charge_ratio = charge4/charge_reference
print charge_ratio
let charge_ratio = charge5/charge_reference
print charge_ratio
let charge_ratio = charge6/charge_reference
print charge_ratio
let charge_ratio = charge7/charge_reference
print charge_ratio
let charge_ratio = charge8/charge_reference
print charge_ratio
let charge_ratio = charge9/charge_reference
print charge_ratio
let charge_ratio = charge10/charge_reference
print charge_ratio
let charge_ratio = charge11/charge_reference
print charge_ratio
let charge_ratio = charge12/charge_reference
print charge_ratio
let charge_ratio = charge13/charge_reference
print charge_ratio
let charge_ratio = charge14/charge_reference
print charge_ratio
let charge_ratio = charge15/charge_reference
print charge_ratio
let charge_ratio = charge16/charge_reference
print charge_ratio
let charge_ratio = charge_reference/charge_reference
print charge_ratio
let charge_idle_fc = charge_idle*1e15
let charge_reference_fc = charge_reference*1e15
let charge_down_ratio = charge_down/charge_reference
print charge_idle_fc charge_reference_fc charge_down_ratio

* time the reference's bottom plates to 0.01% of the rails from phi2 rising
meas tran phi2_rise when v(phi2)=0.6 rise=1 td=1020n
meas tran high_settled when v(xdac.bottom17p)=0.899965 rise=1 td=1020n
meas tran low_settled when v(xdac.bottom17n)=0.200035 fall=1 td=1020n
let settle_high_ns = (high_settled - phi2_rise)*1e9
let settle_low_ns = (low_settled - phi2_rise)*1e9
print settle_high_ns settle_low_ns

* take the supply currents over the idle cycle
meas tran vddd_current avg i(Vddd) from=120n to=170n
meas tran vdda_current avg i(Vdda) from=120n to=170n
let vddd_ua = -1e6*vddd_current
let vdda_ua = -1e6*vdda_current
print vddd_ua vdda_ua
.endc
.end
