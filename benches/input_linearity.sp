Input-path linearity of integrator 1 at static levels
.include ../cells/integrator1.sp
.param osr32=0

* supplies, mode and reference
VDA vdda 0 {vdd}
VDD vddd 0 {vddd}
VMODE osr32 0 {osr32*vddd}
VCM vcmsrc 0 0.55
RCM vcmsrc vcm 10
XCCM vcm 0 cap_cmim w=80u l=80u

* bias and clock phases, with the rest of the modulator's load on the phases
* The bias outputs of integrator 2 and the resonator sink into vdda.
XB osr32 ib1 vdda vdda vcm vcmi vdda vddd 0 bias
VCLK clksrc 0 pulse(0 {vddd} 0.1n 0.2n 0.2n 24.8n 50n)
RCLK clksrc clk 50
XCG clk phi1 phi1b phi2 phi2b phi1e phi2e strobe strobeb vddd 0 clockgen
XCL1 phi1 0 cparasitic c=1p
XCL2 phi1b 0 cparasitic c=1p
XCL3 phi2 0 cparasitic c=0.7p
XCL4 phi2b 0 cparasitic c=0.7p
XCL5 phi1e 0 cparasitic c=0.4p
XCL6 phi2e 0 cparasitic c=0.4p
XCL7 strobe 0 cparasitic c=0.05p
XCL8 strobeb 0 cparasitic c=0.3p

* nine static levels through 1 kohm a side, each changed in mid-phi2
* Five idle cycles come first. Each level pair x, -x then takes four cycles, -x/2, x, -x and
* x/2, so that the output swings about zero and returns there.
VUP usp 0 pwl(0 0.55 237.6n 0.55 237.8n 0.50625 287.6n 0.50625 287.8n 0.6375 337.6n 0.6375
+ 337.8n 0.4625 387.6n 0.4625 387.8n 0.59375 437.6n 0.59375 437.8n 0.4625 487.6n 0.4625
+ 487.8n 0.725 537.6n 0.725 537.8n 0.375 587.6n 0.375 587.8n 0.6375 637.6n 0.6375
+ 637.8n 0.41875 687.6n 0.41875 687.8n 0.8125 737.6n 0.8125 737.8n 0.2875 787.6n 0.2875
+ 787.8n 0.68125 837.6n 0.68125 837.8n 0.375 887.6n 0.375 887.8n 0.9 937.6n 0.9 937.8n 0.2
+ 987.6n 0.2 987.8n 0.725)
VUN usn 0 pwl(0 0.55 237.6n 0.55 237.8n 0.59375 287.6n 0.59375 287.8n 0.4625 337.6n 0.4625
+ 337.8n 0.6375 387.6n 0.6375 387.8n 0.50625 437.6n 0.50625 437.8n 0.6375 487.6n 0.6375
+ 487.8n 0.375 537.6n 0.375 537.8n 0.725 587.6n 0.725 587.8n 0.4625 637.6n 0.4625
+ 637.8n 0.68125 687.6n 0.68125 687.8n 0.2875 737.6n 0.2875 737.8n 0.8125 787.6n 0.8125
+ 787.8n 0.41875 837.6n 0.41875 837.8n 0.725 887.6n 0.725 887.8n 0.2 937.6n 0.2 937.8n 0.9
+ 987.6n 0.9 987.8n 0.375)
RUP usp up 1k
RUN usn un 1k

* integrator 1
XI1 up un i1p i1n s1p s1n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib1 vdda 0 integrator1

* DAC load on the summing nodes
* With eight elements up and eight down the reference charge cancels, so the 18 halves of
* a side act as one capacitor to vcm, switched by the DAC's own top-plate devices.
XDTP1 dtopp phi1e vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ as the DAC's top-plate switch
XDTN1 dtopn phi1e vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ as the DAC's top-plate switch
XDTP2 dtopp phi2e s1p 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ as the DAC's summing-node switch
XDTN2 dtopn phi2e s1n 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ as the DAC's summing-node switch
XDCP dtopp vcm cap_cmim w=36.6u l=36.6u $ 18 halves of 8.625 um square
XDCN dtopn vcm cap_cmim w=36.6u l=36.6u $ 18 halves of 8.625 um square
XDWP dtopp 0 cparasitic c=40f
XDWN dtopn 0 cparasitic c=40f

* the summation's 2 pF branch, which tracks integrator 1 in phi2
XLP i1p 0 cap_cmim w=36.5u l=36.5u
XLN i1n 0 cap_cmim w=36.5u l=36.5u

* integrator starts empty, with the summing nodes at vcmi
.ic v(i1p)=0.55 v(i1n)=0.55 v(s1p)=0.3 v(s1n)=0.3

.control
save i1p i1n up un phi1e phi2e vddd xi1.bp xi1.bn xi1.tp xi1.tn
tran 0.5n 1051n
let out = v(i1p) - v(i1n)

* output at the end of each phi2, just before the next clock edge
meas tran out3 find out at=199.9n
meas tran out4 find out at=249.9n
meas tran out5 find out at=299.9n
meas tran out6 find out at=349.9n
meas tran out7 find out at=399.9n
meas tran out8 find out at=449.9n
meas tran out9 find out at=499.9n
meas tran out10 find out at=549.9n
meas tran out11 find out at=599.9n
meas tran out12 find out at=649.9n
meas tran out13 find out at=699.9n
meas tran out14 find out at=749.9n
meas tran out15 find out at=799.9n
meas tran out16 find out at=849.9n
meas tran out17 find out at=899.9n
meas tran out18 find out at=949.9n
meas tran out19 find out at=999.9n
meas tran out20 find out at=1049.9n

* step of each level, in volts of differential output
let step = vector(9)*0
let step[0] = out19 - out18
let step[1] = out15 - out14
let step[2] = out11 - out10
let step[3] = out7 - out6
let step[4] = out4 - out3
let step[5] = out6 - out5
let step[6] = out10 - out9
let step[7] = out14 - out13
let step[8] = out18 - out17
let level = vector(9)/4 - 1

* straight line through the nine points
let slope = mean(step*level)/mean(level*level)
let residual = step - mean(step) - slope*level
let linearity_ppm = 1e6*vecmax(abs(residual))/abs(slope)

* cubic fit, its odd and even parts apart because the levels are symmetric
let m2 = mean(level^2)
let m4 = mean(level^4)
let m6 = mean(level^6)
let g0 = mean(step)
let g1 = mean(step*level)
let g2 = mean(step*level^2)
let g3 = mean(step*level^3)
let c0 = (g0*m4 - g2*m2)/(m4 - m2*m2)
let c2 = (g2 - g0*m2)/(m4 - m2*m2)
let c1 = (g1*m6 - g3*m4)/(m2*m6 - m4*m4)
let c3 = (g3*m2 - g1*m4)/(m2*m6 - m4*m4)
let gain = c1/0.7
let second_order = c2/c1
let third_order = c3/c1
let offset_mv = 1000*c0
print gain second_order third_order linearity_ppm offset_mv

* voltage on the sampling caps just after phi1e has opened, before phi1 falls
* This splits the input path from the charge transfer: the held voltage carries the
* bootstrap's share of any error, the output step adds ota1's.
meas tran supply find v(vddd) at=1n
meas tran opened when v(phi1e)=0.1*supply fall=1 td=225n
let held = (v(xi1.bp) - v(xi1.tp)) - (v(xi1.bn) - v(xi1.tn))
let sample = vector(9)*0
let when0 = opened + 20e-12 + 750e-9
meas tran held0 find held at=$&when0
let sample[0] = held0
let when1 = opened + 20e-12 + 550e-9
meas tran held1 find held at=$&when1
let sample[1] = held1
let when2 = opened + 20e-12 + 350e-9
meas tran held2 find held at=$&when2
let sample[2] = held2
let when3 = opened + 20e-12 + 150e-9
meas tran held3 find held at=$&when3
let sample[3] = held3
let when4 = opened + 20e-12 + 0e-9
meas tran held4 find held at=$&when4
let sample[4] = held4
let when5 = opened + 20e-12 + 100e-9
meas tran held5 find held at=$&when5
let sample[5] = held5
let when6 = opened + 20e-12 + 300e-9
meas tran held6 find held at=$&when6
let sample[6] = held6
let when7 = opened + 20e-12 + 500e-9
meas tran held7 find held at=$&when7
let sample[7] = held7
let when8 = opened + 20e-12 + 700e-9
meas tran held8 find held at=$&when8
let sample[8] = held8
let sample_slope = mean(sample*level)/mean(level*level)
let sample_residual = sample - mean(sample) - sample_slope*level
let sampled_linearity_ppm = 1e6*vecmax(abs(sample_residual))/abs(sample_slope)
let sampled_gain = sample_slope/0.7
let h1 = mean(sample*level)
let h3 = mean(sample*level^3)
let sampled_third_order = (h3*m2 - h1*m4)/(h1*m6 - h3*m4)
print sampled_gain sampled_third_order sampled_linearity_ppm
.endc
.end
