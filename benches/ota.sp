OTA loop gains of the three integrators in both clock phases
.include ../cells/integrator1.sp
.include ../cells/integrator2.sp
.include ../cells/resonator.sp
.param osr32=0
.param hold1=0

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

* bias
XB osr32 ib1 ib2 ib3 vcm vcmi vdda vddd 0 bias

* phases: from phi2 through four clock cycles with the clock generator's typical timing, then
* phi2 held (hold1 = 0) or, one half cycle later, phi1 held (hold1 = 1). The DC values hold the
* same phase for the operating point and the AC runs.
VP1 p1s 0 dc {vddd*hold1} pwl(0n 0 2.14n 0 2.44n {vddd} 26.1n {vddd} 26.4n 0 52.14n 0 52.44n {vddd} 76.1n {vddd}
+ 76.4n 0 102.14n 0 102.44n {vddd} 126.1n {vddd} 126.4n 0 152.14n 0 152.44n {vddd} 176.1n {vddd} 176.4n 0
+ 202.14n 0 202.44n {vddd*hold1})
VP1B p1bs 0 dc {vddd*(1-hold1)} pwl(0n {vddd} 2.14n {vddd} 2.44n 0 26.1n 0 26.4n {vddd} 52.14n {vddd} 52.44n 0 76.1n 0
+ 76.4n {vddd} 102.14n {vddd} 102.44n 0 126.1n 0 126.4n {vddd} 152.14n {vddd} 152.44n 0 176.1n 0 176.4n {vddd}
+ 202.14n {vddd} 202.44n {vddd*(1-hold1)})
VP1E p1es 0 dc {vddd*hold1} pwl(0n 0 2.06n 0 2.36n {vddd} 25.53n {vddd} 25.83n 0 52.06n 0 52.36n {vddd} 75.53n {vddd}
+ 75.83n 0 102.06n 0 102.36n {vddd} 125.53n {vddd} 125.83n 0 152.06n 0 152.36n {vddd} 175.53n {vddd} 175.83n 0
+ 202.06n 0 202.36n {vddd*hold1})
VP2 p2s 0 dc {vddd*(1-hold1)} pwl(0n {vddd} 1.15n {vddd} 1.45n 0 27.09n 0 27.39n {vddd} 51.15n {vddd} 51.45n 0 77.09n 0
+ 77.39n {vddd} 101.15n {vddd} 101.45n 0 127.09n 0 127.39n {vddd} 151.15n {vddd} 151.45n 0 177.09n 0 177.39n {vddd}
+ 201.15n {vddd} 201.45n {vddd*(1-hold1)})
VP2B p2bs 0 dc {vddd*hold1} pwl(0n 0 1.15n 0 1.45n {vddd} 27.09n {vddd} 27.39n 0 51.15n 0 51.45n {vddd} 77.09n {vddd}
+ 77.39n 0 101.15n 0 101.45n {vddd} 127.09n {vddd} 127.39n 0 151.15n 0 151.45n {vddd} 177.09n {vddd} 177.39n 0
+ 201.15n 0 201.45n {vddd*hold1})
VP2E p2es 0 dc {vddd*(1-hold1)} pwl(0n {vddd} 0.58n {vddd} 0.88n 0 27n 0 27.3n {vddd} 50.58n {vddd} 50.88n 0 77n 0
+ 77.3n {vddd} 100.58n {vddd} 100.88n 0 127n 0 127.3n {vddd} 150.58n {vddd} 150.88n 0 177n 0 177.3n {vddd}
+ 200.58n {vddd} 200.88n {vddd*(1-hold1)})
RP1 p1s phi1 20
RP1B p1bs phi1b 20
RP1E p1es phi1e 20
RP2 p2s phi2 20
RP2B p2bs phi2b 20
RP2E p2es phi2e 20

* input at its common mode through the source resistance
VIN insrc 0 0.55
RINP insrc up 1k
RINN insrc un 1k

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

* hold the phase for the operating point
* Each node that only capacitors and open switches reach in either phase, and each high-gain
* node, is tied through 1 GH to a source that is set to the node's mean level over the last
* 10 ns of the transient run. The inductor is a short at DC and open at every AC point, so the
* AC runs linearise the circuit at its switched-network state. Its series resistor is 1e15 ohm
* in the transient run, where it leaves the node free, and is set to 1 mohm afterwards.
VT1 t1 0 dc 0
VT2 t2 0 dc 0
VT3 t3 0 dc 0
VT4 t4 0 dc 0
VT5 t5 0 dc 0
VT6 t6 0 dc 0
VT7 t7 0 dc 0
VT8 t8 0 dc 0
VT9 t9 0 dc 0
VT10 t10 0 dc 0
VT11 t11 0 dc 0
VT12 t12 0 dc 0
VT13 t13 0 dc 0
VT14 t14 0 dc 0
VT15 t15 0 dc 0
VT16 t16 0 dc 0
VT17 t17 0 dc 0
VT18 t18 0 dc 0
VT19 t19 0 dc 0
VT20 t20 0 dc 0
VT21 t21 0 dc 0
VT22 t22 0 dc 0
VT23 t23 0 dc 0
VT24 t24 0 dc 0
VT25 t25 0 dc 0
VT26 t26 0 dc 0
VT27 t27 0 dc 0
VT28 t28 0 dc 0
VT29 t29 0 dc 0
VT30 t30 0 dc 0
VT31 t31 0 dc 0
VT32 t32 0 dc 0
LT1 s1p t1x 1G
RT1 t1x t1 1e15
LT2 s1n t2x 1G
RT2 t2x t2 1e15
LT3 xi1.bp t3x 1G
RT3 t3x t3 1e15
LT4 xi1.xbs.gate t4x 1G
RT4 t4x t4 1e15
LT5 xi1.xota.cmfb t5x 1G
RT5 t5x t5 1e15
LT6 xi2.sump t6x 1G
RT6 t6x t6 1e15
LT7 xi2.sumn t7x 1G
RT7 t7x t7 1e15
LT8 xi2.xota.cmfb t8x 1G
RT8 t8x t8 1e15
LT9 xr.sump t9x 1G
RT9 t9x t9 1e15
LT10 xr.sumn t10x 1G
RT10 t10x t10 1e15
LT11 xr.xota.cmfb t11x 1G
RT11 t11x t11 1e15
LT12 xr.m t12x 1G
RT12 t12x t12 1e15
LT13 xsu.xbup.gate t13x 1G
RT13 t13x t13 1e15
LT14 xsu.xbun.gate t14x 1G
RT14 t14x t14 1e15
LT15 i1p t15x 1G
RT15 t15x t15 1e15
LT16 i1n t16x 1G
RT16 t16x t16 1e15
LT17 xi1.xota.x1 t17x 1G
RT17 t17x t17 1e15
LT18 xi1.xota.x2 t18x 1G
RT18 t18x t18 1e15
LT19 i2p t19x 1G
RT19 t19x t19 1e15
LT20 i2n t20x 1G
RT20 t20x t20 1e15
LT21 xi2.xota.x1 t21x 1G
RT21 t21x t21 1e15
LT22 xi2.xota.x2 t22x 1G
RT22 t22x t22 1e15
LT23 rp t23x 1G
RT23 t23x t23 1e15
LT24 rn t24x 1G
RT24 t24x t24 1e15
LT25 xr.xota.x1 t25x 1G
RT25 t25x t25 1e15
LT26 xr.xota.x2 t26x 1G
RT26 t26x t26 1e15
LT27 xr.y t27x 1G
RT27 t27x t27 1e15
LT28 wp t28x 1G
RT28 t28x t28 1e15
LT29 wn t29x 1G
RT29 t29x t29 1e15
LT30 xsu.bup t30x 1G
RT30 t30x t30 1e15
LT31 xi1.xbp.gate t31x 1G
RT31 t31x t31 1e15
LT32 xi1.xbn.gate t32x 1G
RT32 t32x t32 1e15

* start near the settled levels
.ic v(i1p)=0.55 v(i1n)=0.55 v(i2p)=0.55 v(i2n)=0.55 v(rp)=0.55 v(rn)=0.55
.ic v(s1p)=0.3 v(s1n)=0.3 v(xi2.sump)=0.3 v(xi2.sumn)=0.3 v(xr.sump)=0.3 v(xr.sumn)=0.3
.ic v(xi1.xota.cmfb)=0.3 v(xi2.xota.cmfb)=0.3 v(xr.xota.cmfb)=0.3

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
VRS3 rs3 0 dc 0 ac 0
XRS3 rs3 0 cap_cmim w=5.8u l=5.8u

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
FC3P rp xr.xota.cmfb VRS3 -1
FC3N rn xr.xota.cmfb VRS3 -1
IC1 0 xi1.xota.cmfb dc 0 ac 0
IC2 0 xi2.xota.cmfb dc 0 ac 0
IC3 0 xr.xota.cmfb dc 0 ac 0

* the held start needs more DC iterations than the default at ss_cold
.option itl1=1000

.control
save all

* phase 2 held first, then phase 1
foreach held 2 1
  if $held eq 1
    setplot const
    destroy all
    alterparam hold1 = 1
    reset
  end

  * run the switched network to the held phase's levels
  echo "ota: four clock cycles, then phi$held held"
  tran 0.2n 260n
  if time[length(time) - 1] lt 259n
    echo "ota: the transient run failed, no figures"
    quit 1
  end

  * take each tie's level as its mean over the last 10 ns, which is its settled level when
  * the loops are stable and close to the equilibrium when one rings
  meas tran l1 avg v(s1p) from=249n to=259n
  meas tran l2 avg v(s1n) from=249n to=259n
  meas tran l3 avg v(xi1.bp) from=249n to=259n
  meas tran l4 avg v(xi1.xbs.gate) from=249n to=259n
  meas tran l5 avg v(xi1.xota.cmfb) from=249n to=259n
  meas tran l6 avg v(xi2.sump) from=249n to=259n
  meas tran l7 avg v(xi2.sumn) from=249n to=259n
  meas tran l8 avg v(xi2.xota.cmfb) from=249n to=259n
  meas tran l9 avg v(xr.sump) from=249n to=259n
  meas tran l10 avg v(xr.sumn) from=249n to=259n
  meas tran l11 avg v(xr.xota.cmfb) from=249n to=259n
  meas tran l12 avg v(xr.m) from=249n to=259n
  meas tran l13 avg v(xsu.xbup.gate) from=249n to=259n
  meas tran l14 avg v(xsu.xbun.gate) from=249n to=259n
  meas tran l15 avg v(i1p) from=249n to=259n
  meas tran l16 avg v(i1n) from=249n to=259n
  meas tran l17 avg v(xi1.xota.x1) from=249n to=259n
  meas tran l18 avg v(xi1.xota.x2) from=249n to=259n
  meas tran l19 avg v(i2p) from=249n to=259n
  meas tran l20 avg v(i2n) from=249n to=259n
  meas tran l21 avg v(xi2.xota.x1) from=249n to=259n
  meas tran l22 avg v(xi2.xota.x2) from=249n to=259n
  meas tran l23 avg v(rp) from=249n to=259n
  meas tran l24 avg v(rn) from=249n to=259n
  meas tran l25 avg v(xr.xota.x1) from=249n to=259n
  meas tran l26 avg v(xr.xota.x2) from=249n to=259n
  meas tran l27 avg v(xr.y) from=249n to=259n
  meas tran l28 avg v(wp) from=249n to=259n
  meas tran l29 avg v(wn) from=249n to=259n
  meas tran l30 avg v(xsu.bup) from=249n to=259n
  meas tran l31 avg v(xi1.xbp.gate) from=249n to=259n
  meas tran l32 avg v(xi1.xbn.gate) from=249n to=259n
  let cm1 = 0.5*(v(i1p) + v(i1n)) - v(vcm)
  let cm2 = 0.5*(v(i2p) + v(i2n)) - v(vcm)
  let cm3 = 0.5*(v(rp) + v(rn)) - v(vcm)
  meas tran cm1_v find cm1 at=259n
  meas tran cm2_v find cm2 at=259n
  meas tran cm3_v find cm3 at=259n
  alter VT1 dc = $&l1
  alter VT2 dc = $&l2
  alter VT3 dc = $&l3
  alter VT4 dc = $&l4
  alter VT5 dc = $&l5
  alter VT6 dc = $&l6
  alter VT7 dc = $&l7
  alter VT8 dc = $&l8
  alter VT9 dc = $&l9
  alter VT10 dc = $&l10
  alter VT11 dc = $&l11
  alter VT12 dc = $&l12
  alter VT13 dc = $&l13
  alter VT14 dc = $&l14
  alter VT15 dc = $&l15
  alter VT16 dc = $&l16
  alter VT17 dc = $&l17
  alter VT18 dc = $&l18
  alter VT19 dc = $&l19
  alter VT20 dc = $&l20
  alter VT21 dc = $&l21
  alter VT22 dc = $&l22
  alter VT23 dc = $&l23
  alter VT24 dc = $&l24
  alter VT25 dc = $&l25
  alter VT26 dc = $&l26
  alter VT27 dc = $&l27
  alter VT28 dc = $&l28
  alter VT29 dc = $&l29
  alter VT30 dc = $&l30
  alter VT31 dc = $&l31
  alter VT32 dc = $&l32
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    alter rt$k = 1m
  end

  * leave open the ties of the input plates that follow the input through a bootstrapped
  * switch, integrator 1's in phi1 and the summation's in phi2
  if $held eq 1
    alter rt3 = 1e15
  else
    alter rt30 = 1e15
  end

  * operating point at those levels; the ties on the floating and high-gain nodes must carry
  * almost no current (the outputs' ties carry the summation's tracking current)
  echo "ota: operating point and AC runs, phi$held held"
  op
  let itie = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 17 18 21 22 25 26 27 28 29 30 31 32
    let itie = max(itie, abs(i(vt$k)))
  end
  let tie_na = 1e9*itie
  print tie_na
  if tie_na gt 100
    echo "ota: the phi$held state had not settled, no figures"
    quit 1
  end

  * the resonator's caps may rest on either side; probe the plate on the summing node sump
  if v(xr.flip) gt v(xr.keep)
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

  * each loop is broken alone, voltage then current injection, because the three amplifiers
  * couple through the summation's held node and a shared break reads another loop
  alter VRI1 ac = 1
  ac dec 20 100 10G
  alter VRI1 ac = 0
  alter I1P ac = 1
  alter I1N ac = -1
  ac dec 20 100 10G
  alter I1P ac = 0
  alter I1N ac = 0
  alter VRI2 ac = 1
  ac dec 20 100 10G
  alter VRI2 ac = 0
  alter I2P ac = 1
  alter I2N ac = -1
  ac dec 20 100 10G
  alter I2P ac = 0
  alter I2N ac = 0
  alter $rsrc ac = 1
  ac dec 20 100 10G
  alter $rsrc ac = 0
  alter $rip ac = 1
  alter $rin ac = -1
  ac dec 20 100 10G
  alter $rip ac = 0
  alter $rin ac = 0

  * common-mode loops, one at a time
  alter VRS1 ac = 1
  ac dec 20 100 10G
  alter VRS1 ac = 0
  alter IC1 ac = 1
  ac dec 20 100 10G
  alter IC1 ac = 0
  alter VRS2 ac = 1
  ac dec 20 100 10G
  alter VRS2 ac = 0
  alter IC2 ac = 1
  ac dec 20 100 10G
  alter IC2 ac = 0
  alter VRS3 ac = 1
  ac dec 20 100 10G
  alter VRS3 ac = 0
  alter IC3 ac = 1
  ac dec 20 100 10G
  alter IC3 ac = 0

  setplot ac2
  let y1 = -ac1.i(vri1)
  let y2 = -ac3.i(vri2)
  let y3 = -ac5.i($rsrc)
  let ys1 = -ac7.i(vrs1)
  let ys2 = -ac9.i(vrs2)
  let ys3 = -ac11.i(vrs3)

  * return ratio from both injections
  let tv1 = -(ac1.v(s1p) - 1)/ac1.v(s1p)
  let ir1 = y1*(ac2.v(s1p) - ac2.v(i1p))
  let t1 = (tv1*(ir1/(1 - ir1)) - 1)/(tv1 + ir1/(1 - ir1) + 2)
  let tv2 = -(ac3.v(xi2.sump) - 1)/ac3.v(xi2.sump)
  let ir2 = y2*(ac4.v(xi2.sump) - ac4.v(i2p))
  let t2 = (tv2*(ir2/(1 - ir2)) - 1)/(tv2 + ir2/(1 - ir2) + 2)
  let tv3 = -(ac5.v(xr.$rplate) - 1)/ac5.v(xr.$rplate)
  let ir3 = y3*(ac6.v(xr.$rplate) - ac6.v(xr.$rout))
  let t3 = (tv3*(ir3/(1 - ir3)) - 1)/(tv3 + ir3/(1 - ir3) + 2)
  let tvc1 = -(ac7.v(xi1.xota.cmfb) - 1)/ac7.v(xi1.xota.cmfb)
  let irc1 = ys1*(2*ac8.v(xi1.xota.cmfb) - ac8.v(i1p) - ac8.v(i1n))
  let tc1 = (tvc1*(irc1/(1 - irc1)) - 1)/(tvc1 + irc1/(1 - irc1) + 2)
  let tvc2 = -(ac9.v(xi2.xota.cmfb) - 1)/ac9.v(xi2.xota.cmfb)
  let irc2 = ys2*(2*ac10.v(xi2.xota.cmfb) - ac10.v(i2p) - ac10.v(i2n))
  let tc2 = (tvc2*(irc2/(1 - irc2)) - 1)/(tvc2 + irc2/(1 - irc2) + 2)
  let tvc3 = -(ac11.v(xr.xota.cmfb) - 1)/ac11.v(xr.xota.cmfb)
  let irc3 = ys3*(2*ac12.v(xr.xota.cmfb) - ac12.v(rp) - ac12.v(rn))
  let tc3 = (tvc3*(irc3/(1 - irc3)) - 1)/(tvc3 + irc3/(1 - irc3) + 2)

  * open-loop gain of each amplifier from the current-injection run
  let a1 = (ac2.v(i1p) - ac2.v(i1n))/(ac2.v(s1n) - ac2.v(s1p))
  let a2 = (ac4.v(i2p) - ac4.v(i2n))/(ac4.v(xi2.sumn) - ac4.v(xi2.sump))
  let a3 = (ac6.v(rp) - ac6.v(rn))/(ac6.v(xr.sumn) - ac6.v(xr.sump))
  let a1db = db(a1)
  let a2db = db(a2)
  let a3db = db(a3)
  meas ac g1 find a1db at=1k
  meas ac g2 find a2db at=1k
  meas ac g3 find a3db at=1k
  echo "ota: phi$held held, integrator 1, integrator 2, resonator"
  let gain_db = g1
  print gain_db
  let gain_db = g2
  print gain_db
  let gain_db = g3
  print gain_db

  * phase margin at every 0 dB crossing, the worst kept, each phase wrapped about -180 degrees;
  * a loop that never crosses 0 dB has no margin to give
  let j = 0
  foreach loop t1 t2 t3 tc1 tc2 tc3
    let j = j + 1
    let mag = db($loop)
    let ph = 180/pi*cph($loop)
    let n = length(mag)
    let margin = 360
    let crossings = 0
    let k = 1
    while k lt n
      let m0 = mag[k-1]
      let m1 = mag[k]
      if (m0 ge 0 and m1 lt 0) or (m0 lt 0 and m1 ge 0)
        let p = ph[k-1] + (ph[k] - ph[k-1])*m0/(m0 - m1)
        let pk = 180 - abs(p - 360*floor((p + 180)/360))
        if pk lt margin
          let margin = pk
          let cross_hz = real(frequency[k])
        end
        let crossings = crossings + 1
      end
      let k = k + 1
    end
    if crossings eq 0
      echo "ota: loop $loop never crosses 0 dB, no figures"
      quit 1
    end
    if mag[0] lt 0
      echo "ota: loop $loop starts below 0 dB, no figures"
      quit 1
    end
    if j le 3
      let pm_deg = margin
      print pm_deg
    else
      let cm_pm_deg = margin
      print cm_pm_deg
    end
    print crossings cross_hz
  end
end
.endc
.end
