OTA loop gains in the phi2 networks of the three integrators
.include ../cells/integrator1.sp
.include ../cells/integrator2.sp
.include ../cells/resonator.sp
.param osr32=0

* supplies, mode and reference
VDA vdda 0 {vdd}
VDD vddd 0 {vddd}
VMODE osr32 0 {osr32*vddd}
VCM vcmsrc 0 0.55
RCM vcmsrc vcm 10
XCCM vcm 0 cap_cmim w=80u l=80u

* bias
XB osr32 ib1 ib2 ib3 vcmi vdda vddd 0 bias

* phases held in phi2
VP1 phi1 0 0
VP1B phi1b 0 {vddd}
VP1E phi1e 0 0
VP1EB phi1eb 0 {vddd}
VP2 phi2 0 {vddd}
VP2B phi2b 0 0
VP2E phi2e 0 {vddd}
VP2EB phi2eb 0 0

* input at its common mode through the source resistance
VIN insrc 0 0.55
RINP insrc up 1k
RINN insrc un 1k

* integrators
XI1 up un i1p i1n s1p s1n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb ib1 vdda 0 integrator1
XI2 i1p i1n i2p i2n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb ib2 vdda 0 integrator2
XR i1p i1n rp rn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb ib3 vdda 0 resonator
.nodeset v(i1p)=0.55 v(i1n)=0.55 v(i2p)=0.55 v(i2n)=0.55 v(rp)=0.55 v(rn)=0.55
.nodeset v(xi1.xota.cmfb)=0.4 v(xi2.xota.cmfb)=0.4 v(xr.xota.cmfb)=0.4

* DAC with eight elements up and eight down, so that its charge cancels and it loads the
* summing nodes in phi2 as in operation; a parked element floats in phi2
VHI hi 0 {vddd}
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

* DC point only: the summing nodes rest at vcmi and each floating sense node at the
* level that the switched-capacitor feedback settles to; 1 GH is open at every AC point
L1P s1p vcmi 1G
L1N s1n vcmi 1G
L2P xi2.sump vcmi 1G
L2N xi2.sumn vcmi 1G
L3P xr.sump vcmi 1G
L3N xr.sumn vcmi 1G
B1 e1 0 V = max(v(xi1.xota.vbn) + 0.5*(v(i1p) + v(i1n)) - v(vcm), 0.1)
B2 e2 0 V = max(v(xi2.xota.vbn) + 0.5*(v(i2p) + v(i2n)) - v(vcm), 0.1)
B3 e3 0 V = max(v(xr.xota.vbn) + 0.5*(v(rp) + v(rn)) - v(vcm), 0.1)
LC1 xi1.xota.cmfb e1 1G
LC2 xi2.xota.cmfb e2 1G
LC3 xr.xota.cmfb e3 1G

* replicas of the integrating and sense caps give their admittance at each frequency
VRI1 ri1 0 dc 0 ac 0
XRI1 ri1 0 cap_cmim w=33.6u l=33.6u
VRI2 ri2 0 dc 0 ac 0
XRI2 ri2 0 cap_cmim w=11.5u l=11.5u
VRI3 ri3 0 dc 0 ac 0
XRI3 ri3 0 cap_cmim w=11.5u l=11.5u
VRI4 ri4 0 dc 0 ac 0
XRI4 ri4 0 cap_cmim w=11.5u l=11.5u
VRS1 rs1 0 dc 0 ac 0
XRS1 rs1 0 cap_cmim w=8.1u l=8.1u
VRS2 rs2 0 dc 0 ac 0
XRS2 rs2 0 cap_cmim w=5.8u l=5.8u

* differential probe: a unit voltage in series with each integrating cap, on its summing-node side,
* made as the equivalent current across the cap
F1P i1p s1p VRI1 -1
F1N i1n s1n VRI1 1
F2P i2p xi2.sump VRI2 -1
F2N i2n xi2.sumn VRI2 1
F3P xr.bp2 xr.ap VRI3 -1
F3N xr.bn2 xr.an VRI3 1
F4P xr.bn2 xr.an VRI4 -1
F4N xr.bp2 xr.ap VRI4 1
I1P 0 s1p dc 0 ac 0
I1N 0 s1n dc 0 ac 0
I2P 0 xi2.sump dc 0 ac 0
I2N 0 xi2.sumn dc 0 ac 0
I3P 0 xr.ap dc 0 ac 0
I3N 0 xr.an dc 0 ac 0
I4P 0 xr.an dc 0 ac 0
I4N 0 xr.ap dc 0 ac 0

* common-mode probe: a unit voltage in series with both sense caps, on the gate side
FC1P i1p xi1.xota.cmfb VRS1 -1
FC1N i1n xi1.xota.cmfb VRS1 -1
FC2P i2p xi2.xota.cmfb VRS2 -1
FC2N i2n xi2.xota.cmfb VRS2 -1
FC3P rp xr.xota.cmfb VRS2 -1
FC3N rn xr.xota.cmfb VRS2 -1
IC1 0 xi1.xota.cmfb dc 0 ac 0
IC2 0 xi2.xota.cmfb dc 0 ac 0
IC3 0 xr.xota.cmfb dc 0 ac 0

.control
save all
op
let keep = v(xr.keep)
let i1cm = 0.5*(v(i1p)+v(i1n))

* the resonator's caps may rest on either side; probe the plate on the summing node sump
let flipped = v(xr.flip) > v(xr.keep)
if flipped
  set rplate = an
  set rout = bn2
  set rsrc = vri4
  set rip = i4p
  set rin = i4n
else
  set rplate = ap
  set rout = bp2
  set rsrc = vri3
  set rip = i3p
  set rin = i3n
end

* differential loop, voltage then current injection
alter VRI1 ac = 1
alter VRI2 ac = 1
alter $rsrc ac = 1
ac dec 20 10 10G
alter VRI1 ac = 0
alter VRI2 ac = 0
alter $rsrc ac = 0
alter I1P ac = 1
alter I1N ac = -1
alter I2P ac = 1
alter I2N ac = -1
alter $rip ac = 1
alter $rin ac = -1
ac dec 20 10 10G
alter I1P ac = 0
alter I1N ac = 0
alter I2P ac = 0
alter I2N ac = 0
alter $rip ac = 0
alter $rin ac = 0

* common-mode loop, voltage then current injection
alter VRS1 ac = 1
alter VRS2 ac = 1
ac dec 20 10 10G
alter VRS1 ac = 0
alter VRS2 ac = 0
alter IC1 ac = 1
alter IC2 ac = 1
alter IC3 ac = 1
ac dec 20 10 10G

setplot ac2
let y1 = -ac1.i(vri1)
let y2 = -ac1.i(vri2)
let ys1 = -ac3.i(vrs1)
let ys2 = -ac3.i(vrs2)

* return ratio from both injections
let tv1 = -(ac1.v(s1p) - 1)/ac1.v(s1p)
let ir1 = y1*(v(s1p) - v(i1p))
let t1 = (tv1*(ir1/(1 - ir1)) - 1)/(tv1 + ir1/(1 - ir1) + 2)
let tv2 = -(ac1.v(xi2.sump) - 1)/ac1.v(xi2.sump)
let ir2 = y2*(v(xi2.sump) - v(i2p))
let t2 = (tv2*(ir2/(1 - ir2)) - 1)/(tv2 + ir2/(1 - ir2) + 2)
let y3 = -ac1.i($rsrc)
let tv3 = -(ac1.v(xr.$rplate) - 1)/ac1.v(xr.$rplate)
let ir3 = y3*(v(xr.$rplate) - v(xr.$rout))
let t3 = (tv3*(ir3/(1 - ir3)) - 1)/(tv3 + ir3/(1 - ir3) + 2)
let tvc1 = -(ac3.v(xi1.xota.cmfb) - 1)/ac3.v(xi1.xota.cmfb)
let irc1 = ys1*(2*ac4.v(xi1.xota.cmfb) - ac4.v(i1p) - ac4.v(i1n))
let tc1 = (tvc1*(irc1/(1 - irc1)) - 1)/(tvc1 + irc1/(1 - irc1) + 2)
let tvc2 = -(ac3.v(xi2.xota.cmfb) - 1)/ac3.v(xi2.xota.cmfb)
let irc2 = ys2*(2*ac4.v(xi2.xota.cmfb) - ac4.v(i2p) - ac4.v(i2n))
let tc2 = (tvc2*(irc2/(1 - irc2)) - 1)/(tvc2 + irc2/(1 - irc2) + 2)
let tvc3 = -(ac3.v(xr.xota.cmfb) - 1)/ac3.v(xr.xota.cmfb)
let irc3 = ys2*(2*ac4.v(xr.xota.cmfb) - ac4.v(rp) - ac4.v(rn))
let tc3 = (tvc3*(irc3/(1 - irc3)) - 1)/(tvc3 + irc3/(1 - irc3) + 2)

* open-loop gain of each amplifier from the current-injection run
let a1 = (v(i1p) - v(i1n))/(v(s1n) - v(s1p))
let a2 = (v(i2p) - v(i2n))/(v(xi2.sumn) - v(xi2.sump))
let a3 = (v(rp) - v(rn))/(v(xr.sumn) - v(xr.sump))
let a1db = db(a1)
let a2db = db(a2)
let a3db = db(a3)
let t1db = db(t1)
let t2db = db(t2)
let t3db = db(t3)
let tc1db = db(tc1)
let tc2db = db(tc2)
let tc3db = db(tc3)
* phase margin is the distance of the crossover phase from -180 degrees, after wrapping
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let t3ph = 180/pi*cph(t3)
let tc1ph = 180/pi*cph(tc1)
let tc2ph = 180/pi*cph(tc2)
let tc3ph = 180/pi*cph(tc3)
meas ac g1 find a1db at=10
meas ac g2 find a2db at=10
meas ac g3 find a3db at=10
meas ac f1 when t1db=0 fall=1
meas ac f2 when t2db=0 fall=1
meas ac f3 when t3db=0 fall=1
meas ac fc1 when tc1db=0 fall=1
meas ac fc2 when tc2db=0 fall=1
meas ac fc3 when tc3db=0 fall=1
meas ac p1 find t1ph at=f1
meas ac p2 find t2ph at=f2
meas ac p3 find t3ph at=f3
meas ac pc1 find tc1ph at=fc1
meas ac pc2 find tc2ph at=fc2
meas ac pc3 find tc3ph at=fc3
meas ac tlow1 find t1db at=1k
meas ac tclow1 find tc1db at=1k
let gain_db = g1
print gain_db
let gain_db = g2
print gain_db
let gain_db = g3
print gain_db
let pm_deg = 180 - abs(p1 - 360*floor((p1 + 180)/360))
print pm_deg
let pm_deg = 180 - abs(p2 - 360*floor((p2 + 180)/360))
print pm_deg
let pm_deg = 180 - abs(p3 - 360*floor((p3 + 180)/360))
print pm_deg
let cm_pm_deg = 180 - abs(pc1 - 360*floor((pc1 + 180)/360))
print cm_pm_deg
let cm_pm_deg = 180 - abs(pc2 - 360*floor((pc2 + 180)/360))
print cm_pm_deg
let cm_pm_deg = 180 - abs(pc3 - 360*floor((pc3 + 180)/360))
print cm_pm_deg
print f1 f2 f3 fc1 fc2 fc3 tlow1 tclow1
.endc
.end
