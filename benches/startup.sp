Start-up of bias, clocks and integrators from a supply ramp
.include ../cells/integrator1.sp
.include ../cells/integrator2.sp
.include ../cells/resonator.sp
.param osr32=0
.param period={50n*(1+osr32)}

* supplies ramp from zero in 1 us, references and input are present throughout
VDA vdda 0 pwl(0 0 1u {vdd})
VDD vddd 0 pwl(0 0 1u {vddd})
VMODE osr32 0 pwl(0 0 1u {osr32*vddd})
VCM vcmsrc 0 0.55
RCM vcmsrc vcm 10
XCCM vcm 0 cap_cmim w=80u l=80u
VIN insrc 0 0.55
RINP insrc up 1k
RINN insrc un 1k

* bias and clock phases
XB osr32 ib1 ib2 ib3 vcmi vdda vddd 0 bias
VCLK clksrc 0 pulse(0 {vddd} 0.1n 0.2n 0.2n {period/2-0.2n} {period})
RCLK clksrc clk 50
XCG clk phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb strobe vddd 0 clockgen

* integrators
XI1 up un i1p i1n s1p s1n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb ib1 vdda 0 integrator1
XI2 i1p i1n i2p i2n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb ib2 vdda 0 integrator2
XR i1p i1n rp rn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb ib3 vdda 0 resonator

* DAC with eight elements up and eight down, so that its charge cancels and it loads the
* summing nodes in phi2 as in operation
VHI hi 0 pwl(0 0 1u {vddd})
VRP vrpsrc 0 0.9
RRP vrpsrc vrefp 10
XCRP vrefp 0 cap_cmim w=80u l=80u
VRN vrnsrc 0 0.2
RRN vrnsrc vrefn 10
XCRN vrefn 0 cap_cmim w=80u l=80u
XDAC s1p s1n vrefp vrefn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb
+ hi hi hi hi hi hi hi hi 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 hi hi hi hi hi hi hi hi 0 0
+ vdda vddd 0 dac

* summation load, equivalent caps until the summer cell exists
XSU1P i1p vcm cap_cmim w=11.5u l=11.5u
XSU1N i1n vcm cap_cmim w=11.5u l=11.5u
XSU2P i2p vcm cap_cmim w=5.8u l=5.8u
XSU2N i2n vcm cap_cmim w=5.8u l=5.8u
XSURP rp vcm cap_cmim w=5.8u l=5.8u
XSURN rn vcm cap_cmim w=5.8u l=5.8u

.control
save i1p i1n i2p i2n rp rn vcm vcmi phi2e vddd
tran 0.1n 2u uic
* common-mode error of each amplifier at the end of the last phi2, 1 us after the ramp
meas tran vsup find v(vddd) at=1.99u
let vh = 0.5*vsup
meas tran tend when v(phi2e)=vh fall=last
let tsample = tend - 0.3n
let e1 = abs(0.5*(v(i1p) + v(i1n)) - v(vcm))
let e2 = abs(0.5*(v(i2p) + v(i2n)) - v(vcm))
let e3 = abs(0.5*(v(rp) + v(rn)) - v(vcm))
meas tran m1 find e1 at=tsample
meas tran m2 find e2 at=tsample
meas tran m3 find e3 at=tsample
meas tran vcmi_v find v(vcmi) at=tsample
let cm_error_mv = 1000*max(max(m1, m2), m3)
print cm_error_mv
.endc
.end
