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
Xclock clk phi1 phi1b phi2 phi2b phi1e phi2e strobe strobeb vddd vssa clockgen
XCLphi1 phi1 vssa cparasitic c=1p
XCLphi1b phi1b vssa cparasitic c=1p
XCLphi2 phi2 vssa cparasitic c=0.8p
XCLphi2b phi2b vssa cparasitic c=0.8p
XCLphi1e phi1e vssa cparasitic c=0.5p
XCLphi2e phi2e vssa cparasitic c=0.5p
XCLstrobe strobe vssa cparasitic c=0.05p
XCLstrobeb strobeb vssa cparasitic c=0.3p

* element controls from a register clocked by phi1, as the sequencer's are
* A token enters at the third rising edge of phi1 and moves on one element a cycle, so
* element i flips in cycle i + 3 and cycle 2 is the baseline. Every element is driven in
* every cycle, as in the loop: the odd units rest at up, the even units, the spare and the
* reference at dn, so the summing nodes take about two units a cycle and a floating plate
* couples no charge through the wiring.
* Each control changes 0.3 ns after phi1 rises, a clock-to-output delay of the logic in silicon
* (the whole-circuit bench's co-simulated sequencer answers later, 1.2 ns after phi1).
Vtoken tokensource 0 PWL(0 0 130n 0 130.2n {vddd} 170n {vddd} 170.2n 0)
Aread [phi1 tokensource] [edge token] reader
.model reader adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=1p fall_delay=1p
Astage0 token edge NULL NULL stage0 stage0b register
Astage1 stage0 edge NULL NULL stage1 stage1b register
Astage2 stage1 edge NULL NULL stage2 stage2b register
Astage3 stage2 edge NULL NULL stage3 stage3b register
Astage4 stage3 edge NULL NULL stage4 stage4b register
Astage5 stage4 edge NULL NULL stage5 stage5b register
Astage6 stage5 edge NULL NULL stage6 stage6b register
Astage7 stage6 edge NULL NULL stage7 stage7b register
Astage8 stage7 edge NULL NULL stage8 stage8b register
Astage9 stage8 edge NULL NULL stage9 stage9b register
Astage10 stage9 edge NULL NULL stage10 stage10b register
Astage11 stage10 edge NULL NULL stage11 stage11b register
Astage12 stage11 edge NULL NULL stage12 stage12b register
Astage13 stage12 edge NULL NULL stage13 stage13b register
Astage14 stage13 edge NULL NULL stage14 stage14b register
Astage15 stage14 edge NULL NULL stage15 stage15b register
Astage16 stage15 edge NULL NULL stage16 stage16b register
Astage17 stage16 edge NULL NULL stage17 stage17b register
.model register d_dff clk_delay=0.3n set_delay=0.1n reset_delay=0.1n rise_delay=1p fall_delay=1p
Adrive [stage0 stage0b stage1b stage1 stage2 stage2b stage3b stage3 stage4 stage4b stage5b stage5 stage6 stage6b stage7b stage7 stage8 stage8b stage9b stage9 stage10 stage10b stage11b stage11 stage12 stage12b stage13b stage13 stage14 stage14b stage15b stage15 stage16 stage16b stage17 stage17b] [up0drive upb0drive up1drive upb1drive up2drive upb2drive up3drive upb3drive up4drive upb4drive up5drive upb5drive up6drive upb6drive up7drive upb7drive up8drive upb8drive up9drive upb9drive up10drive upb10drive up11drive upb11drive up12drive upb12drive up13drive upb13drive up14drive upb14drive up15drive upb15drive up16drive upb16drive up17drive upb17drive] levels
.model levels dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p

* output cells of the logic, about 1 kohm, each control and its complement from one register
Rup0 up0drive up0 1k
Rdnb0 up0drive dnb0 1k
Rupb0 upb0drive upb0 1k
Rdn0 upb0drive dn0 1k
Rup1 up1drive up1 1k
Rdnb1 up1drive dnb1 1k
Rupb1 upb1drive upb1 1k
Rdn1 upb1drive dn1 1k
Rup2 up2drive up2 1k
Rdnb2 up2drive dnb2 1k
Rupb2 upb2drive upb2 1k
Rdn2 upb2drive dn2 1k
Rup3 up3drive up3 1k
Rdnb3 up3drive dnb3 1k
Rupb3 upb3drive upb3 1k
Rdn3 upb3drive dn3 1k
Rup4 up4drive up4 1k
Rdnb4 up4drive dnb4 1k
Rupb4 upb4drive upb4 1k
Rdn4 upb4drive dn4 1k
Rup5 up5drive up5 1k
Rdnb5 up5drive dnb5 1k
Rupb5 upb5drive upb5 1k
Rdn5 upb5drive dn5 1k
Rup6 up6drive up6 1k
Rdnb6 up6drive dnb6 1k
Rupb6 upb6drive upb6 1k
Rdn6 upb6drive dn6 1k
Rup7 up7drive up7 1k
Rdnb7 up7drive dnb7 1k
Rupb7 upb7drive upb7 1k
Rdn7 upb7drive dn7 1k
Rup8 up8drive up8 1k
Rdnb8 up8drive dnb8 1k
Rupb8 upb8drive upb8 1k
Rdn8 upb8drive dn8 1k
Rup9 up9drive up9 1k
Rdnb9 up9drive dnb9 1k
Rupb9 upb9drive upb9 1k
Rdn9 upb9drive dn9 1k
Rup10 up10drive up10 1k
Rdnb10 up10drive dnb10 1k
Rupb10 upb10drive upb10 1k
Rdn10 upb10drive dn10 1k
Rup11 up11drive up11 1k
Rdnb11 up11drive dnb11 1k
Rupb11 upb11drive upb11 1k
Rdn11 upb11drive dn11 1k
Rup12 up12drive up12 1k
Rdnb12 up12drive dnb12 1k
Rupb12 upb12drive upb12 1k
Rdn12 upb12drive dn12 1k
Rup13 up13drive up13 1k
Rdnb13 up13drive dnb13 1k
Rupb13 upb13drive upb13 1k
Rdn13 upb13drive dn13 1k
Rup14 up14drive up14 1k
Rdnb14 up14drive dnb14 1k
Rupb14 upb14drive upb14 1k
Rdn14 upb14drive dn14 1k
Rup15 up15drive up15 1k
Rdnb15 up15drive dnb15 1k
Rupb15 upb15drive upb15 1k
Rdn15 upb15drive dn15 1k
Rup16 up16drive up16 1k
Rdnb16 up16drive dnb16 1k
Rupb16 upb16drive upb16 1k
Rdn16 upb16drive dn16 1k
Rup17 up17drive up17 1k
Rdnb17 up17drive dnb17 1k
Rupb17 upb17drive upb17 1k
Rdn17 upb17drive dn17 1k

Xdac sump sumn vrefp vrefn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17
+ upb0 upb1 upb2 upb3 upb4 upb5 upb6 upb7 upb8 upb9 upb10 upb11 upb12 upb13 upb14 upb15 upb16 upb17
+ dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 dnb7 dnb8 dnb9 dnb10 dnb11 dnb12 dnb13 dnb14 dnb15 dnb16 dnb17
+ vdda vssa dac

.control
save v(vddd) v(count) v(phi2) v(phi2e) v(up0) v(upb0) v(xdac.bottom17p) v(xdac.bottom17n) i(Vddd) i(Vdda)
* Run at the whole-circuit run's reltol, which moves no ratio by more than 1e-5 and takes
* less than half the time of the block benches' 1e-4.
option reltol=1e-3
tran 1n 1080n
meas tran supply find v(vddd) at=1n

* measure one whole cycle from late phi1 to late phi1
define charge(start, stop, leak) (stop - start)*1e-12 + leak/1e9
meas tran charge_idle_start find v(count) at=120n
meas tran charge_idle_end find v(count) at=170n
meas tran charge_idle_leak integ v(count) from=120n to=170n
let charge_idle = charge(charge_idle_start, charge_idle_end, charge_idle_leak)
meas tran charge0_start find v(count) at=170n
meas tran charge0_end find v(count) at=220n
meas tran charge0_leak integ v(count) from=170n to=220n
let charge0 = charge(charge0_start, charge0_end, charge0_leak)
meas tran charge1_start find v(count) at=220n
meas tran charge1_end find v(count) at=270n
meas tran charge1_leak integ v(count) from=220n to=270n
let charge1 = charge(charge1_start, charge1_end, charge1_leak)
meas tran charge2_start find v(count) at=270n
meas tran charge2_end find v(count) at=320n
meas tran charge2_leak integ v(count) from=270n to=320n
let charge2 = charge(charge2_start, charge2_end, charge2_leak)
meas tran charge3_start find v(count) at=320n
meas tran charge3_end find v(count) at=370n
meas tran charge3_leak integ v(count) from=320n to=370n
let charge3 = charge(charge3_start, charge3_end, charge3_leak)
meas tran charge4_start find v(count) at=370n
meas tran charge4_end find v(count) at=420n
meas tran charge4_leak integ v(count) from=370n to=420n
let charge4 = charge(charge4_start, charge4_end, charge4_leak)
meas tran charge5_start find v(count) at=420n
meas tran charge5_end find v(count) at=470n
meas tran charge5_leak integ v(count) from=420n to=470n
let charge5 = charge(charge5_start, charge5_end, charge5_leak)
meas tran charge6_start find v(count) at=470n
meas tran charge6_end find v(count) at=520n
meas tran charge6_leak integ v(count) from=470n to=520n
let charge6 = charge(charge6_start, charge6_end, charge6_leak)
meas tran charge7_start find v(count) at=520n
meas tran charge7_end find v(count) at=570n
meas tran charge7_leak integ v(count) from=520n to=570n
let charge7 = charge(charge7_start, charge7_end, charge7_leak)
meas tran charge8_start find v(count) at=570n
meas tran charge8_end find v(count) at=620n
meas tran charge8_leak integ v(count) from=570n to=620n
let charge8 = charge(charge8_start, charge8_end, charge8_leak)
meas tran charge9_start find v(count) at=620n
meas tran charge9_end find v(count) at=670n
meas tran charge9_leak integ v(count) from=620n to=670n
let charge9 = charge(charge9_start, charge9_end, charge9_leak)
meas tran charge10_start find v(count) at=670n
meas tran charge10_end find v(count) at=720n
meas tran charge10_leak integ v(count) from=670n to=720n
let charge10 = charge(charge10_start, charge10_end, charge10_leak)
meas tran charge11_start find v(count) at=720n
meas tran charge11_end find v(count) at=770n
meas tran charge11_leak integ v(count) from=720n to=770n
let charge11 = charge(charge11_start, charge11_end, charge11_leak)
meas tran charge12_start find v(count) at=770n
meas tran charge12_end find v(count) at=820n
meas tran charge12_leak integ v(count) from=770n to=820n
let charge12 = charge(charge12_start, charge12_end, charge12_leak)
meas tran charge13_start find v(count) at=820n
meas tran charge13_end find v(count) at=870n
meas tran charge13_leak integ v(count) from=820n to=870n
let charge13 = charge(charge13_start, charge13_end, charge13_leak)
meas tran charge14_start find v(count) at=870n
meas tran charge14_end find v(count) at=920n
meas tran charge14_leak integ v(count) from=870n to=920n
let charge14 = charge(charge14_start, charge14_end, charge14_leak)
meas tran charge15_start find v(count) at=920n
meas tran charge15_end find v(count) at=970n
meas tran charge15_leak integ v(count) from=920n to=970n
let charge15 = charge(charge15_start, charge15_end, charge15_leak)
meas tran charge16_start find v(count) at=970n
meas tran charge16_end find v(count) at=1020n
meas tran charge16_leak integ v(count) from=970n to=1020n
let charge16 = charge(charge16_start, charge16_end, charge16_leak)
meas tran charge_reference_start find v(count) at=1020n
meas tran charge_reference_end find v(count) at=1070n
meas tran charge_reference_leak integ v(count) from=1020n to=1070n
let charge_reference = charge(charge_reference_start, charge_reference_end, charge_reference_leak)

* print each element against the reference, both against the baseline cycle
let swing_reference = charge_reference - charge_idle
let ratios = vector(17)
let ratios[0] = (charge0 - charge_idle)/swing_reference
let element0_ratio = ratios[0]
let ratios[1] = -(charge1 - charge_idle)/swing_reference
let element1_ratio = ratios[1]
let ratios[2] = (charge2 - charge_idle)/swing_reference
let element2_ratio = ratios[2]
let ratios[3] = -(charge3 - charge_idle)/swing_reference
let element3_ratio = ratios[3]
let ratios[4] = (charge4 - charge_idle)/swing_reference
let element4_ratio = ratios[4]
let ratios[5] = -(charge5 - charge_idle)/swing_reference
let element5_ratio = ratios[5]
let ratios[6] = (charge6 - charge_idle)/swing_reference
let element6_ratio = ratios[6]
let ratios[7] = -(charge7 - charge_idle)/swing_reference
let element7_ratio = ratios[7]
let ratios[8] = (charge8 - charge_idle)/swing_reference
let element8_ratio = ratios[8]
let ratios[9] = -(charge9 - charge_idle)/swing_reference
let element9_ratio = ratios[9]
let ratios[10] = (charge10 - charge_idle)/swing_reference
let element10_ratio = ratios[10]
let ratios[11] = -(charge11 - charge_idle)/swing_reference
let element11_ratio = ratios[11]
let ratios[12] = (charge12 - charge_idle)/swing_reference
let element12_ratio = ratios[12]
let ratios[13] = -(charge13 - charge_idle)/swing_reference
let element13_ratio = ratios[13]
let ratios[14] = (charge14 - charge_idle)/swing_reference
let element14_ratio = ratios[14]
let ratios[15] = -(charge15 - charge_idle)/swing_reference
let element15_ratio = ratios[15]
let ratios[16] = (charge16 - charge_idle)/swing_reference
let element16_ratio = ratios[16]
print element0_ratio element1_ratio element2_ratio element3_ratio element4_ratio element5_ratio element6_ratio element7_ratio element8_ratio
print element9_ratio element10_ratio element11_ratio element12_ratio element13_ratio element14_ratio element15_ratio element16_ratio
let baseline_charge_fc = charge_idle*1e15
let reference_swing_fc = swing_reference*1e15
print baseline_charge_fc reference_swing_fc

* spread of the 17 elements about their mean
let deviation = ratios - mean(ratios)
let unit_spread_pct = 100*sqrt(mean(deviation*deviation)*17/16)
let unit_mean_error_pct = 100*(mean(ratios) - 1)
print unit_spread_pct unit_mean_error_pct

* element 0's controls move after phi2e has fallen, as the sequencer's must
meas tran phi2e_off when v(phi2e)=0.1*supply fall=1 td=155n
meas tran control_move when v(up0)=0.5*supply rise=1 td=155n
meas tran complement_move when v(upb0)=0.5*supply fall=1 td=155n
let control_after_phi2e_ns = (min(control_move, complement_move) - phi2e_off)*1e9
print control_after_phi2e_ns

* time the reference's bottom plates to 0.01% of the rails from phi2 rising
meas tran phi2_rise when v(phi2)=0.5*supply rise=1 td=1020n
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
