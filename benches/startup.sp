Start-up of bias, clocks and integrators from a supply ramp
.include ../cells/integrator1.sp
.include ../cells/integrator2.sp
.include ../cells/resonator.sp
.param osr32=0
.param period={50n*(1+osr32)}
.param tramp=200n

* supplies ramp from zero, references and input are present throughout
VDA vdda 0 pwl(0 0 {tramp} {vdd})
VDD vddd 0 pwl(0 0 {tramp} {vddd})
VMODE osr32 0 pwl(0 0 {tramp} {osr32*vddd})
VCM vcmsrc 0 0.55
RCM vcmsrc vcm 10
XCCM vcm 0 cap_cmim w=80u l=80u
VRN vrnsrc 0 0.2
RRN vrnsrc vrefn 10
XCRN vrefn 0 cap_cmim w=80u l=80u
VRP vrpsrc 0 0.9
RRP vrpsrc vrefp 10
XCRP vrefp 0 cap_cmim w=80u l=80u
VIN insrc 0 0.55
RINP insrc up 1k
RINN insrc un 1k

* bias and clock phases
XB osr32 ib1 ib2 ib3 vcm vcmi vdda vddd 0 bias
VCLK clksrc 0 pulse(0 {vddd} 0.1n 0.2n 0.2n {period/2-0.2n} {period})
RCLK clksrc clk 50
XCG clk phi1 phi1b phi2 phi2b phi1e phi2e strobe strobeb vddd 0 clockgen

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

.control
save i1p i1n i2p i2n rp rn vcm vcmi phi2e vddd
echo "startup: supply ramp, then clocks to 0.9 us"
tran 1n 0.9u uic
* common-mode error of each amplifier at the end of the last phi2
meas tran vsup find v(vddd) at=0.89u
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
