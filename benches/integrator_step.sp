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
VRN vrnsrc 0 0.2
RRN vrnsrc vrefn 10
XCRN vrefn 0 cap_cmim w=80u l=80u
VRP vrpsrc 0 0.9
RRP vrpsrc vrefp 10
XCRP vrefp 0 cap_cmim w=80u l=80u

* bias and clock phases
XB osr32 ib1 ib2 ib3 vcm vcmi vdda vddd 0 bias
VCLK clksrc 0 pulse(0 {vddd} 0.1n 0.2n 0.2n 24.8n 50n)
RCLK clksrc clk 50
XCG clk phi1 phi1b phi2 phi2b phi1e phi2e strobe strobeb vddd 0 clockgen

* input: u = -FS/4, +FS/4, +FS/2, -FS (differential), each changed as phi2 of cycles 1 to 4
* starts, so that every output steps by the full 0.7 V in the phi2 of cycle 5 and stays
* within +-0.35 V
VUP usp 0 pwl(0 0.55 78n 0.55 78.2n {0.55-fs/8} 128n {0.55-fs/8} 128.2n {0.55+fs/8}
+ 178n {0.55+fs/8} 178.2n {0.55+fs/4} 228n {0.55+fs/4} 228.2n {0.55-fs/2})
VUN usn 0 pwl(0 0.55 78n 0.55 78.2n {0.55+fs/8} 128n {0.55+fs/8} 128.2n {0.55-fs/8}
+ 178n {0.55-fs/8} 178.2n {0.55-fs/4} 228n {0.55-fs/4} 228.2n {0.55+fs/2})
RUP usp up 1k
RUN usn un 1k

* integrators
XI1 up un i1p i1n s1p s1n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib1 vdda 0 integrator1
XI2 i1p i1n i2p i2n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib2 vdda 0 integrator2
XR i1p i1n rp rn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib3 vdda 0 resonator

* DAC load on the summing nodes
* With eight elements up and eight down the reference charge cancels, so the 16 halves of
* a side that are not parked act as one capacitor to vcm, switched by the DAC's own top-plate
* devices.
XDTP1 dtopp phi1e vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ as the DAC's top-plate switch
XDTN1 dtopn phi1e vcmi 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ as the DAC's top-plate switch
XDTP2 dtopp phi2e s1p 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ as the DAC's summing-node switch
XDTN2 dtopn phi2e s1n 0 sg13_lv_nmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ as the DAC's summing-node switch
XDCP dtopp vcm cap_cmim w=34.5u l=34.5u $ 16 halves of 8.625 um square
XDCN dtopn vcm cap_cmim w=34.5u l=34.5u $ 16 halves of 8.625 um square
XDWP dtopp 0 cparasitic c=40f
XDWN dtopn 0 cparasitic c=40f

* summation, loaded by the flash
XSU up un i1p i1n i2p i2n rp rn wp wn wreset vrefp vrefn phi1 phi1b phi2 phi2b phi2e vdda 0 summer
XFLP wp 0 cparasitic c=170f $ 15 comparator gates in reset and the wiring
XFLN wn 0 cparasitic c=170f
* reset level of w from the flash's ladder
VWR wrsrc 0 0.235
RWR wrsrc wreset 0.5k
XCWR wreset 0 cap_cmim w=36.5u l=36.5u

* integrators start empty, with the summing nodes at vcmi and the sense nodes near vbn
.ic v(i1p)=0.55 v(i1n)=0.55 v(i2p)=0.55 v(i2n)=0.55 v(rp)=0.55 v(rn)=0.55
.ic v(s1p)=0.3 v(s1n)=0.3 v(xi2.sump)=0.3 v(xi2.sumn)=0.3 v(xr.sump)=0.3 v(xr.sumn)=0.3
.ic v(xi1.xota.cmfb)=0.3 v(xi2.xota.cmfb)=0.3 v(xr.xota.cmfb)=0.3

* time marks every 20 ps through the measured phi2, so that the step there is as fine as
* in a 20 ps run while the idle cycles take longer steps
VMARK mark 0 pulse(0 1 276n 20p 20p 20p 80p)
RMARK mark 0 1k

* the held start needs more DC iterations than the default at ss_cold
.option itl1=1000

.control
save phi1e phi2 phi2e i1p i1n i2p i2n rp rn up un vddd
echo "integrator_step: six clock cycles"
tran 0.5n 303n
meas tran vsup find v(vddd) at=1n
let vh = 0.5*vsup

* settling of the step in the phi2 of cycle 5, against each output's own final value
meas tran t0 when v(phi2)=vh rise=6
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

* transfers against the ideal charge transfer (a1 = 1, a2 = b = 2): the input and I1 that
* each phi1 sampled, and each output at the end of each phi2, in cycles 3 to 5
let du = v(up) - v(un)
let tq5 = t0 - 30n
let tq4 = t0 - 80n
meas tran tp5 when v(phi1e)=vh fall=1 td=$&tq5
meas tran tp4 when v(phi1e)=vh fall=1 td=$&tq4
meas tran us find du at=tp5
meas tran i1s4 find d1 at=tp4
meas tran i1s5 find d1 at=tp5
let te4 = t0 - 60n
let te3 = t0 - 110n
meas tran tp2e4 when v(phi2e)=vh fall=1 td=$&te4
meas tran tp2e3 when v(phi2e)=vh fall=1 td=$&te3
meas tran i1prev find d1 at=tp2e4
meas tran i2prev find d2 at=tp2e4
meas tran r4 find d3 at=tp2e4
meas tran r3 find d3 at=tp2e3
let a1 = (f1 - i1prev)/us
let a2 = (f2 - i2prev)/i1s5

* The resonator's R[n] = -flip R[n-1] + b I1[n-1], solved over cycles 4 and 5 for both
let det = r4*i1s4 - r3*i1s5
let flip = (r4*i1s5 - i1s4*f3)/det
let b = (r4*r4 - r3*f3)/det
print a1 a2 b flip
let transfer_error_pct = 100*max(max(abs(a1 - 1), abs(a2/2 - 1)), abs(b/2 - 1))
print transfer_error_pct
.endc
.end
