Full-scale step into each integrator, fast mode
.include ../cells/integrator1.sp
.include ../cells/integrator2.sp
.include ../cells/resonator.sp
.param osr32=0
.param fs=0.7

* supplies, mode and reference
VDA vdda 0 {vdd}
VDD vddd 0 {vddd}
VMODE osr32 0 {osr32*vddd}
VCM vcmsrc 0 0.55
RCM vcmsrc vcm 10
XCCM vcm 0 cap_cmim w=80u l=80u

* bias and clock phases
XB osr32 ib1 ib2 ib3 vcmi vdda vddd 0 bias
VCLK clksrc 0 pulse(0 {vddd} 0.1n 0.2n 0.2n 24.8n 50n)
RCLK clksrc clk 50
XCG clk phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb strobe vddd 0 clockgen

* input: six idle cycles, then u = -FS/4, +FS/4, +FS/2, -FS (differential), each changed mid-phi2
* so that every output steps by the full 0.7 V in the phi2 of cycle 9 and stays within +-0.35 V
VUP usp 0 pwl(0 0.55 287.5n 0.55 287.7n {0.55-fs/8} 337.5n {0.55-fs/8} 337.7n {0.55+fs/8}
+ 387.5n {0.55+fs/8} 387.7n {0.55+fs/4} 437.5n {0.55+fs/4} 437.7n {0.55-fs/2})
VUN usn 0 pwl(0 0.55 287.5n 0.55 287.7n {0.55+fs/8} 337.5n {0.55+fs/8} 337.7n {0.55-fs/8}
+ 387.5n {0.55-fs/8} 387.7n {0.55-fs/4} 437.5n {0.55-fs/4} 437.7n {0.55+fs/2})
RUP usp up 1k
RUN usn un 1k

* integrators
XI1 up un i1p i1n s1p s1n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb ib1 vdda 0 integrator1
XI2 i1p i1n i2p i2n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb ib2 vdda 0 integrator2
XR i1p i1n rp rn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb ib3 vdda 0 resonator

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

* summation, loaded by the flash
XSU up un i1p i1n i2p i2n rp rn wp wn vcm phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb vdda 0 summer
XFLP wp 0 cap_cmim w=33u l=33u $ 15 comparator input gates of 109 fF
XFLN wn 0 cap_cmim w=33u l=33u $ 15 comparator input gates of 109 fF

* integrators start empty, with the summing nodes at vcmi
.ic v(i1p)=0.55 v(i1n)=0.55 v(i2p)=0.55 v(i2n)=0.55 v(rp)=0.55 v(rn)=0.55
.ic v(s1p)=0.3 v(s1n)=0.3 v(xi2.sump)=0.3 v(xi2.sumn)=0.3 v(xr.sump)=0.3 v(xr.sumn)=0.3

* time marks every 20 ps through the measured phi2, so that the step there is as fine as
* in a 20 ps run while the idle cycles take longer steps
VMARK mark 0 pulse(0 1 475n 20p 20p 20p 80p)
RMARK mark 0 1k

.control
save phi2 phi2e i1p i1n i2p i2n rp rn vddd
tran 0.5n 503n
meas tran vsup find v(vddd) at=1n
let vh = 0.5*vsup
meas tran t0 when v(phi2)=vh rise=10
meas tran tend when v(phi2e)=vh fall=1 td=$&t0
let tfin = tend - 0.2n
let d1 = v(i1p) - v(i1n)
let d2 = v(i2p) - v(i2n)
let d3 = v(rp) - v(rn)
meas tran f1 find d1 at=tfin
meas tran f2 find d2 at=tfin
meas tran f3 find d3 at=tfin
meas tran s1 find d1 at=t0
meas tran s2 find d2 at=t0
meas tran s3 find d3 at=t0
let e1 = abs(d1 - f1) - 0.0007
let e2 = abs(d2 - f2) - 0.0007
let e3 = abs(d3 - f3) - 0.0007
meas tran l1 when e1=0 fall=last from=t0 to=tfin
meas tran l2 when e2=0 fall=last from=t0 to=tfin
meas tran l3 when e3=0 fall=last from=t0 to=tfin
let settle_ns = (l1 - t0)*1e9
print settle_ns
let settle_ns = (l2 - t0)*1e9
print settle_ns
let settle_ns = (l3 - t0)*1e9
print settle_ns
print f1 f2 f3 s1 s2 s3
.endc
.end
