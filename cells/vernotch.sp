* vernotch modulator top level

.subckt vernotch vdda vddd vssa inp inn vrefp vrefn vcm clk osr32 phi1
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17
+ upb0 upb1 upb2 upb3 upb4 upb5 upb6 upb7 upb8 upb9 upb10 upb11 upb12 upb13 upb14 upb15 upb16 upb17
+ dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 dnb7 dnb8 dnb9 dnb10 dnb11 dnb12 dnb13 dnb14 dnb15 dnb16 dnb17

* clock phases
xclock clk phi1 phi1b phi2 phi2b phi1e phi2e strobe strobeb vddd vssa clockgen

* bias currents and vcmi
xbias osr32 ib1 ib2 ib3 vcm vcmi vdda vddd vssa bias

* loop filter
xint1 inp inn i1p i1n s1p s1n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib1 vdda vssa integrator1
xint2 i1p i1n i2p i2n vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib2 vdda vssa integrator2
xres i1p i1n rp rn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib3 vdda vssa resonator

* feedforward summation and flash
xsum inp inn i1p i1n i2p i2n rp rn wp wn wreset vrefp vrefn phi1 phi1b phi2 phi2b phi2e vdda vssa summer
xflash wp wn wreset vrefp vrefn phi2e strobeb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddd vssa flash

* feedback DAC on integrator 1's summing nodes
xdac s1p s1n vrefp vrefn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17
+ upb0 upb1 upb2 upb3 upb4 upb5 upb6 upb7 upb8 upb9 upb10 upb11 upb12 upb13 upb14 upb15 upb16 upb17
+ dnb0 dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 dnb7 dnb8 dnb9 dnb10 dnb11 dnb12 dnb13 dnb14 dnb15 dnb16 dnb17
+ vdda vssa dac

* reference decoupling
XCREFP vrefp vssa cap_cmim w=40u l=40u m=4   ; 9.6 pF holds vrefp within 30 mV of a full DAC step
XCREFN vrefn vssa cap_cmim w=40u l=40u m=4   ; same charge drawn as vrefp
XCCM vcm vssa cap_cmim w=40u l=40u m=4       ; vcm feeds every bottom plate in phi1

* wire loads
XCW1 s1p vssa cparasitic c=60f   ; DAC routing to the summing nodes
XCW2 s1n vssa cparasitic c=60f
XCW3 wp vssa cparasitic c=20f    ; summation to 15 comparators
XCW4 wn vssa cparasitic c=20f
.ends vernotch
