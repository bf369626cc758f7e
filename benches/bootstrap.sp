* bootstrap switch on-resistance and settling

* supplies
Vdda vdda 0 {vdd}
Vssa vssa 0 0

* switch phase at vddd swing, 20 MHz
Vphi phisource 0 PULSE(0 {vddd} 1n 0.2n 0.2n 23.6n 50n)
Vphib phibsource 0 PULSE({vddd} 0 1n 0.2n 0.2n 23.6n 50n)
Rphi phisource phi 50
Rphib phibsource phib 50

* on-resistance: a level per cycle, 20 mV forced across the switch
Vlevel level 0 PWL(0 0.55 37n 0.55 37.2n 0.2 87n 0.2 87.2n 0.55 137n 0.55 137.2n 0.9)
Rsource level in 1k
Vforce force 0 PWL(0 0.57 37n 0.57 37.2n 0.22 87n 0.22 87.2n 0.57 137n 0.57 137.2n 0.92)
Vmeter force out 0
X1 in out phi phib vdda vssa bootstrap

* settling: full-scale steps into the sampling capacitor
Vstep step 0 PWL(0 0.2 37n 0.2 37.2n 0.9 87n 0.9 87.2n 0.2 137n 0.2 137.2n 0.9)
Rstep step sample 1k
X2 sample held phi phib vdda vssa bootstrap
XCS held vssa cap_cmim w=33.66u l=33.66u

.control
save v(in) v(out) i(Vmeter) v(held) v(step) v(phi)
tran 20p 200n
meas tran vlow_in find v(in) at=72n
meas tran vlow_out find v(out) at=72n
meas tran ilow find i(Vmeter) at=72n
meas tran vmid_in find v(in) at=122n
meas tran vmid_out find v(out) at=122n
meas tran imid find i(Vmeter) at=122n
meas tran vhigh_in find v(in) at=172n
meas tran vhigh_out find v(out) at=172n
meas tran ihigh find i(Vmeter) at=172n
meas tran rise_held find v(held) at=74.7n
meas tran fall_held find v(held) at=124.7n
meas tran last_held find v(held) at=174.7n

let ron_ohm = abs((vlow_out - vlow_in)/ilow)
print ron_ohm
let ron_ohm = abs((vmid_out - vmid_in)/imid)
print ron_ohm
let ron_ohm = abs((vhigh_out - vhigh_in)/ihigh)
print ron_ohm
let settle_error_ppm = 1e6*max(max(abs(rise_held - 0.9), abs(fall_held - 0.2)), abs(last_held - 0.9))/0.7
print settle_error_ppm
.endc
.end
