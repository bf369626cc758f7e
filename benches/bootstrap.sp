* bootstrap switch on-resistance, settling and device voltages

* supplies
Vdda vdda 0 {vdd}
Vssa vssa 0 0

* phases from the clock generator, 20 MHz, with the modulator's loads
Vddd vddd 0 {vddd}
Vclk clocksource 0 PULSE(0 {vddd} 1n 0.2n 0.2n 24.8n 50n)
Rclk clocksource clk 50
Xclock clk phi phib phase2 phase2b early1 early2 strobe strobeb vddd vssa clockgen
XCLphi phi vssa cparasitic c=1.5p
XCLphib phib vssa cparasitic c=1.5p
XCLphase2 phase2 vssa cparasitic c=1p
XCLphase2b phase2b vssa cparasitic c=1p
XCLearly1 early1 vssa cparasitic c=0.6p
XCLearly2 early2 vssa cparasitic c=0.6p
XCLstrobe strobe vssa cparasitic c=0.05p
XCLstrobeb strobeb vssa cparasitic c=0.3p

* on-resistance: five levels across the input range, 20 mV forced across the switch
Vlevel level 0 PWL(0 0.55 37n 0.55 37.2n 0.2 87n 0.2 87.2n 0.375 137n 0.375 137.2n 0.55
+ 187n 0.55 187.2n 0.725 237n 0.725 237.2n 0.9)
Rsource level in 1k
Vforce force 0 PWL(0 0.57 37n 0.57 37.2n 0.22 87n 0.22 87.2n 0.395 137n 0.395 137.2n 0.57
+ 187n 0.57 187.2n 0.745 237n 0.745 237.2n 0.92)
Vmeter force out 0
X1 in out phi phib vdda vssa bootstrap

* settling: full-scale steps into the sampling capacitor
Vstep step 0 PWL(0 0.2 37n 0.2 37.2n 0.9 87n 0.9 87.2n 0.2 137n 0.2 137.2n 0.9
+ 187n 0.9 187.2n 0.2 237n 0.2 237.2n 0.9)
Rstep step sample 1k
X2 sample held phi phib vdda vssa bootstrap
XCS held vssa cap_cmim w=33.66u l=33.66u

.control
save all
tran 20p 300n

* on-resistance in each cycle's phi
let ron_ohm = vector(5)
meas tran level0_in find v(in) at=72n
meas tran level0_out find v(out) at=72n
meas tran level0_current find i(Vmeter) at=72n
let ron_ohm[0] = abs((level0_out - level0_in)/level0_current)
meas tran level1_in find v(in) at=122n
meas tran level1_out find v(out) at=122n
meas tran level1_current find i(Vmeter) at=122n
let ron_ohm[1] = abs((level1_out - level1_in)/level1_current)
meas tran level2_in find v(in) at=172n
meas tran level2_out find v(out) at=172n
meas tran level2_current find i(Vmeter) at=172n
let ron_ohm[2] = abs((level2_out - level2_in)/level2_current)
meas tran level3_in find v(in) at=222n
meas tran level3_out find v(out) at=222n
meas tran level3_current find i(Vmeter) at=222n
let ron_ohm[3] = abs((level3_out - level3_in)/level3_current)
meas tran level4_in find v(in) at=272n
meas tran level4_out find v(out) at=272n
meas tran level4_current find i(Vmeter) at=272n
let ron_ohm[4] = abs((level4_out - level4_in)/level4_current)
print ron_ohm
let ron_max_ohm = vecmax(ron_ohm)
let ron_min_ohm = vecmin(ron_ohm)
print ron_max_ohm ron_min_ohm

* settling of full-scale steps at the end of phi
meas tran held1 find v(held) at=74.7n
meas tran held2 find v(held) at=124.7n
meas tran held3 find v(held) at=174.7n
meas tran held4 find v(held) at=224.7n
meas tran held5 find v(held) at=274.7n
let worst = max(max(abs(held1 - 0.9), abs(held2 - 0.2)), max(abs(held3 - 0.9), abs(held4 - 0.2)))
let settle_error_ppm = 1e6*max(worst, abs(held5 - 0.9))/0.7
print settle_error_ppm

* largest voltage across each pair of terminals of any device, both switches
let gate_source_max_v = 0
let gate_drain_max_v = 0
let drain_source_max_v = 0
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(x1.gate) - v(out))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(x1.gate) - v(in))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(in) - v(out))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(x1.gate) - v(vdda))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(x1.gate) - v(x1.top))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x1.top) - v(vdda))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(phib) - 0)))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(phib) - v(x1.bottom))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x1.bottom) - 0)))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(vdda) - v(x1.discharge))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(vdda) - v(x1.gate))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x1.gate) - v(x1.discharge))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(phib) - 0)))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(phib) - v(x1.discharge))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x1.discharge) - 0)))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(x1.pgate) - v(x1.top))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(x1.pgate) - v(x1.gate))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x1.gate) - v(x1.top))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(x1.gate) - v(in))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(x1.gate) - v(x1.bottom))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x1.bottom) - v(in))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(x1.gate) - v(x1.bottom))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(x1.gate) - v(x1.pgate))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x1.pgate) - v(x1.bottom))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(phi) - v(x1.bottom))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(phi) - v(x1.pgate))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x1.pgate) - v(x1.bottom))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(phi) - v(vdda))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(phi) - v(x1.pgate))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x1.pgate) - v(vdda))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(phib) - v(vdda))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(phib) - v(x1.discharge))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x1.discharge) - v(vdda))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(x2.gate) - v(held))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(x2.gate) - v(sample))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(sample) - v(held))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(x2.gate) - v(vdda))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(x2.gate) - v(x2.top))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x2.top) - v(vdda))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(phib) - 0)))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(phib) - v(x2.bottom))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x2.bottom) - 0)))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(vdda) - v(x2.discharge))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(vdda) - v(x2.gate))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x2.gate) - v(x2.discharge))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(phib) - 0)))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(phib) - v(x2.discharge))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x2.discharge) - 0)))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(x2.pgate) - v(x2.top))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(x2.pgate) - v(x2.gate))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x2.gate) - v(x2.top))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(x2.gate) - v(sample))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(x2.gate) - v(x2.bottom))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x2.bottom) - v(sample))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(x2.gate) - v(x2.bottom))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(x2.gate) - v(x2.pgate))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x2.pgate) - v(x2.bottom))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(phi) - v(x2.bottom))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(phi) - v(x2.pgate))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x2.pgate) - v(x2.bottom))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(phi) - v(vdda))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(phi) - v(x2.pgate))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x2.pgate) - v(vdda))))
let gate_source_max_v = max(gate_source_max_v, vecmax(abs(v(phib) - v(vdda))))
let gate_drain_max_v = max(gate_drain_max_v, vecmax(abs(v(phib) - v(x2.discharge))))
let drain_source_max_v = max(drain_source_max_v, vecmax(abs(v(x2.discharge) - v(vdda))))
print gate_source_max_v gate_drain_max_v drain_source_max_v
let bottom_min_v = min(vecmin(v(x1.bottom)), vecmin(v(x2.bottom)))
print bottom_min_v
.endc
.end
