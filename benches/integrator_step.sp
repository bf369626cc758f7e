Full-scale steps into each integrator, fast mode, with the drawn DAC on the summing nodes
.include ../cells/integrator1.sp
.include ../cells/integrator2.sp
.include ../cells/resonator.sp
.param osr32=0
.param fs=0.7

* input of each transfer, in steps of FS/4 (0.175 V differential); see the schedule below
.param q1=-2 q2=2 q3=4 q4=-4 q5=-4 q6=4 q7=1 q8=-1 q9=2 q10=-4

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
* The clock is low (phase 2) for 75 ns in the periods starting at 200, 350 and 650 ns, so
* that each step measured there ends at its settled value; every other period is 50 ns.
XB osr32 ib1 ib2 ib3 vcm vcmi vdda vddd 0 bias
VCLK clksrc 0 pwl(0 0
+ 0.1n 0 0.3n {vddd} 25.1n {vddd} 25.3n 0
+ 50.1n 0 50.3n {vddd} 75.1n {vddd} 75.3n 0
+ 100.1n 0 100.3n {vddd} 125.1n {vddd} 125.3n 0
+ 150.1n 0 150.3n {vddd} 175.1n {vddd} 175.3n 0
+ 200.1n 0 200.3n {vddd} 225.1n {vddd} 225.3n 0
+ 300.1n 0 300.3n {vddd} 325.1n {vddd} 325.3n 0
+ 350.1n 0 350.3n {vddd} 375.1n {vddd} 375.3n 0
+ 450.1n 0 450.3n {vddd} 475.1n {vddd} 475.3n 0
+ 500.1n 0 500.3n {vddd} 525.1n {vddd} 525.3n 0
+ 550.1n 0 550.3n {vddd} 575.1n {vddd} 575.3n 0
+ 600.1n 0 600.3n {vddd} 625.1n {vddd} 625.3n 0
+ 650.1n 0 650.3n {vddd} 675.1n {vddd} 675.3n 0
+ 750.1n 0 750.3n {vddd})
RCLK clksrc clk 50
XCG clk phi1 phi1b phi2 phi2b phi1e phi2e strobe strobeb vddd 0 clockgen

* input
* Transfer k moves the input sampled in phase 1 of period k+2 (periods counted from 1). The
* input changes 22 ns before that phase 1, or 3 ns after the clock rises where a measured
* phase 2 comes first: a step of the input within it moved I1 by over 0.7 mV through the open
* sampling switches. With I1[n] = I1[n-1] + u, I2[n] = I2[n-1] + 2 I1[n-1] and
* R[n] = -R[n-1] + 2 I1[n-1], in steps of FS/4 from zero, the first run's transfers take
* (I1, I2, R) through (-2, 0, 0), (0, -4, -4), (4, -4, 4), (0, 4, 4), (-4, 4, -4),
* (0, -4, -4), (1, -4, 4), (0, -2, -2), (2, -2, 2) and (-2, 2, 2), so that
*   transfer 3 steps I1 from 0 to +FS,
*   transfer 5 steps I1 from 0 to -FS,
*   transfer 10 steps I1 from +FS/2 to -FS/2, I2 from -FS/2 to +FS/2, and R from -FS/2
*   (after its swap) to +FS/2,
* and no output leaves +-FS. After transfer 10 the next transfer would take R past full
* scale whatever the input; after a step of I2 and R from zero to full scale, with I1 going
* on by FS/2 the same way, it would take I2 past it. Those two steps are therefore the third
* transfer of two more runs, with inputs (0, 2, 2) and (0, -2, -2).
VUP usp 0 pwl(0 0.55
+ 78n 0.55 78.2n {0.55+q1*fs/8} 128n {0.55+q1*fs/8} 128.2n {0.55+q2*fs/8}
+ 178n {0.55+q2*fs/8} 178.2n {0.55+q3*fs/8} 303n {0.55+q3*fs/8} 303.2n {0.55+q4*fs/8}
+ 328n {0.55+q4*fs/8} 328.2n {0.55+q5*fs/8} 453n {0.55+q5*fs/8} 453.2n {0.55+q6*fs/8}
+ 478n {0.55+q6*fs/8} 478.2n {0.55+q7*fs/8} 528n {0.55+q7*fs/8} 528.2n {0.55+q8*fs/8}
+ 578n {0.55+q8*fs/8} 578.2n {0.55+q9*fs/8} 628n {0.55+q9*fs/8} 628.2n {0.55+q10*fs/8})
VUN usn 0 pwl(0 0.55
+ 78n 0.55 78.2n {0.55-q1*fs/8} 128n {0.55-q1*fs/8} 128.2n {0.55-q2*fs/8}
+ 178n {0.55-q2*fs/8} 178.2n {0.55-q3*fs/8} 303n {0.55-q3*fs/8} 303.2n {0.55-q4*fs/8}
+ 328n {0.55-q4*fs/8} 328.2n {0.55-q5*fs/8} 453n {0.55-q5*fs/8} 453.2n {0.55-q6*fs/8}
+ 478n {0.55-q6*fs/8} 478.2n {0.55-q7*fs/8} 528n {0.55-q7*fs/8} 528.2n {0.55-q8*fs/8}
+ 578n {0.55-q8*fs/8} 578.2n {0.55-q9*fs/8} 628n {0.55-q9*fs/8} 628.2n {0.55-q10*fs/8})
RUP usp up 1k
RUN usn un 1k

* integrators
XI1 up un i1p i1n s1p s1n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib1 vdda 0 integrator1
XI2 i1p i1n i2p i2n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib2 vdda 0 integrator2
XR i1p i1n rp rn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib3 vdda 0 resonator

* the drawn DAC on integrator 1's summing nodes, as in the top level
* Elements 0 to 7 up and 8 to 15 down cancel their reference charge; the spare and the
* reference element are parked.
XDAC s1p s1n vrefp vrefn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e
+ vddd vddd vddd vddd vddd vddd vddd vddd 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd 0 0
+ 0 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd 0 0 0 0 0 0 0 0 vddd vddd
+ vdda 0 dac
XCW1 s1p 0 cparasitic c=60f $ DAC routing to the summing nodes, as in the top level
XCW2 s1n 0 cparasitic c=60f $ as XCW1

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

* time marks every 80 ps through the first 30 ns of each measured phase 2, while the other
* cycles take longer steps; in runs at ss_hot, marks every 20 ps moved no settling time by
* over 0.02 ns, and without marks the resonator's moved by 1.3 ns
VMARK1 mark1 0 pulse(0 1 226n 80p 80p 80p 320p 94)
VMARK2 mark2 0 pulse(0 1 376n 80p 80p 80p 320p 94)
VMARK3 mark3 0 pulse(0 1 676n 80p 80p 80p 320p 94)
RMARK1 mark1 0 1k
RMARK2 mark2 0 1k
RMARK3 mark3 0 1k

* the held start needs more DC iterations than the default at ss_cold
.option itl1=1000

.control
save phi1e phi2 phi2e i1p i1n i2p i2n rp rn up un vddd

* Each measured phase 2 starts at the k-th rise of phi2 (t0); the final value is each output
* at the end of that lengthened phase (tfin), and the settling time runs from t0 until the
* output stays within 0.7 mV, 0.1% of the 0.70 V full scale, of that final value.

echo "integrator_step: first run, twelve clock periods"
tran 0.5n 753n
meas tran vsup find v(vddd) at=1n
let vh = 0.5*vsup
let d1 = v(i1p) - v(i1n)
let d2 = v(i2p) - v(i2n)
let d3 = v(rp) - v(rn)

echo "integrator 1 from 0 to +FS"
meas tran ta0 when v(phi2)=vh rise=5
meas tran taend when v(phi2e)=vh fall=1 td=$&ta0
let tafin = taend - 0.2n
meas tran fa1 find d1 at=tafin
meas tran sa1 find d1 at=ta0
let ea1 = abs(d1 - fa1) - 0.0007
meas tran la1 when ea1=0 fall=last from=ta0 to=tafin
let settle_ns = (la1 - ta0)*1e9
print settle_ns

echo "integrator 1 from 0 to -FS"
meas tran tb0 when v(phi2)=vh rise=7
meas tran tbend when v(phi2e)=vh fall=1 td=$&tb0
let tbfin = tbend - 0.2n
meas tran fb1 find d1 at=tbfin
meas tran sb1 find d1 at=tb0
let eb1 = abs(d1 - fb1) - 0.0007
meas tran lb1 when eb1=0 fall=last from=tb0 to=tbfin
let settle_ns = (lb1 - tb0)*1e9
print settle_ns

echo "integrator 1, integrator 2 and the resonator, each from -FS/2 to +FS/2 or back"
meas tran t0 when v(phi2)=vh rise=12
meas tran tend when v(phi2e)=vh fall=1 td=$&t0
let tfin = tend - 0.2n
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
print fa1 sa1 fb1 sb1 f1 f2 f3 s1 s2 s3

* transfers against the ideal charge transfer (a1 = 1, a2 = b = 2): the input and I1 that
* each phi1 sampled, and each output at the end of each phi2, in the last three periods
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

* The resonator's R[n] = -flip R[n-1] + b I1[n-1], solved over the last two periods for both
let det = r4*i1s4 - r3*i1s5
let flip = (r4*i1s5 - i1s4*f3)/det
let b = (r4*r4 - r3*f3)/det
print a1 a2 b flip
let transfer_error_pct = 100*max(max(abs(a1 - 1), abs(a2/2 - 1)), abs(b/2 - 1))
print transfer_error_pct

echo "integrator_step: second run, five clock periods"
alterparam q1=0
alterparam q2=2
alterparam q3=2
reset
tran 0.5n 303n
meas tran vsup find v(vddd) at=1n
let vh = 0.5*vsup
let d1 = v(i1p) - v(i1n)
let d2 = v(i2p) - v(i2n)
let d3 = v(rp) - v(rn)
echo "integrator 2 and the resonator from 0 to +FS, integrator 1 from +FS/2 to +FS"
meas tran tc0 when v(phi2)=vh rise=5
meas tran tcend when v(phi2e)=vh fall=1 td=$&tc0
let tcfin = tcend - 0.2n
meas tran fc1 find d1 at=tcfin
meas tran fc2 find d2 at=tcfin
meas tran fc3 find d3 at=tcfin
meas tran sc2 find d2 at=tc0
meas tran sc3 find d3 at=tc0
let ec2 = abs(d2 - fc2) - 0.0007
let ec3 = abs(d3 - fc3) - 0.0007
meas tran lc2 when ec2=0 fall=last from=tc0 to=tcfin
meas tran lc3 when ec3=0 fall=last from=tc0 to=tcfin
let settle_ns = (lc2 - tc0)*1e9
print settle_ns
let settle_ns = (lc3 - tc0)*1e9
print settle_ns
print fc1 fc2 fc3 sc2 sc3

echo "integrator_step: third run, five clock periods"
alterparam q2=-2
alterparam q3=-2
reset
tran 0.5n 303n
meas tran vsup find v(vddd) at=1n
let vh = 0.5*vsup
let d1 = v(i1p) - v(i1n)
let d2 = v(i2p) - v(i2n)
let d3 = v(rp) - v(rn)
echo "integrator 2 and the resonator from 0 to -FS, integrator 1 from -FS/2 to -FS"
meas tran td0 when v(phi2)=vh rise=5
meas tran tdend when v(phi2e)=vh fall=1 td=$&td0
let tdfin = tdend - 0.2n
meas tran fd1 find d1 at=tdfin
meas tran fd2 find d2 at=tdfin
meas tran fd3 find d3 at=tdfin
meas tran sd2 find d2 at=td0
meas tran sd3 find d3 at=td0
let ed2 = abs(d2 - fd2) - 0.0007
let ed3 = abs(d3 - fd3) - 0.0007
meas tran ld2 when ed2=0 fall=last from=td0 to=tdfin
meas tran ld3 when ed3=0 fall=last from=td0 to=tdfin
let settle_ns = (ld2 - td0)*1e9
print settle_ns
let settle_ns = (ld3 - td0)*1e9
print settle_ns
print fd1 fd2 fd3 sd2 sd3
.endc
.end
