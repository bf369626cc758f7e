* first integrator OTA
.subckt ota1 inp inn outp outn vcm phi1 phi1b phi2 phi2b ib vdda vssa

* bias mirrors
XMD ib ib vdda vdda sg13_lv_pmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ takes one bias unit
XMT tail ib vdda vdda sg13_lv_pmos w=28.8u l=0.5u ng=18 as=9.792p ad=9.792p ps=69.84u pd=69.84u $ 18 units
XMBN vbn ib vdda vdda sg13_lv_pmos w=3.2u l=0.5u ng=2 as=1.088p ad=1.088p ps=7.76u pd=7.76u $ two units for the replica
XMBC vcn ib vdda vdda sg13_lv_pmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ one unit
XMBD vcd ib vdda vdda sg13_lv_pmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ one unit
XMN rb vbn vssa vssa sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ replica of the loads
XMNC vbn vcn rb vssa sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ holds the replica at the loads' drain voltage
XMC vcn vcn rc vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dense, so the loads keep some margin above vdsat
XRC rc vssa vssa rppd w=1u l=60u b=0 m=1 $ adds a drop that scales with the bias current
XMCD vcd vcd rd vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate of the second-stage cascodes
XRD rd vssa vssa rppd w=1u l=60u b=0 m=1 $ as XRC

* input pair
XM1 x1 inp tail tail sg13_lv_pmos w=50u l=0.5u ng=10 as=17p ad=17p ps=106.8u pd=106.8u $ gm for the bandwidth, short so x1 stays light under the nulling resistor
XM2 x2 inn tail tail sg13_lv_pmos w=50u l=0.5u ng=10 as=17p ad=17p ps=106.8u pd=106.8u $ gm for the bandwidth, short so x1 stays light under the nulling resistor

* cascoded loads
XM5 x1 vcn b1 vssa sg13_lv_nmos w=48u l=0.3u ng=4 as=16.32p ad=16.32p ps=98.72u pd=98.72u $ low vdsat, x1 sits only one vgs above ground
XM6 x2 vcn b2 vssa sg13_lv_nmos w=48u l=0.3u ng=4 as=16.32p ad=16.32p ps=98.72u pd=98.72u $ low vdsat, x1 sits only one vgs above ground
XM7 b1 vbn vssa vssa sg13_lv_nmos w=96u l=1u ng=12 as=32.64p ad=32.64p ps=200.16u pd=200.16u $ six times the replica: the pair's share and the correction
XM8 b2 vbn vssa vssa sg13_lv_nmos w=96u l=1u ng=12 as=32.64p ad=32.64p ps=200.16u pd=200.16u $ six times the replica: the pair's share and the correction

* common-mode correction into the first-stage outputs
* The share is injected at x1 and x2 rather than at the cascode sources, so that the
* loop can still lift the first stage when the input pair is cut off.
XMS pd cmfb vssa vssa sg13_lv_nmos w=24u l=1u ng=3 as=8.16p ad=8.16p ps=50.04u pd=50.04u $ 1.5 replicas, the correction at rest covers the mirror spread
XMR pd pd vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ short, keeps the mirror pole high
XMI1 x1 pd vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of XMR
XMI2 x2 pd vdda vdda sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of XMR

* cascoded second stage
XM9 y1 x1 vssa vssa sg13_lv_nmos w=40u l=0.3u ng=10 as=13.6p ad=13.6p ps=86.8u pd=86.8u $ short, so x1 carries little gate capacitance
XM10 y2 x2 vssa vssa sg13_lv_nmos w=40u l=0.3u ng=10 as=13.6p ad=13.6p ps=86.8u pd=86.8u $ short, so x1 carries little gate capacitance
XM9C outp vcd y1 vssa sg13_lv_nmos w=128u l=0.3u ng=8 as=43.52p ad=43.52p ps=261.44u pd=261.44u $ gain of the second stage
XM10C outn vcd y2 vssa sg13_lv_nmos w=128u l=0.3u ng=8 as=43.52p ad=43.52p ps=261.44u pd=261.44u $ gain of the second stage
XM11 outp ib vdda vdda sg13_lv_pmos w=96u l=0.5u ng=60 as=32.64p ad=32.64p ps=232.8u pd=232.8u $ 60 units, slews the summation load
XM12 outn ib vdda vdda sg13_lv_pmos w=96u l=0.5u ng=60 as=32.64p ad=32.64p ps=232.8u pd=232.8u $ 60 units, slews the summation load

* miller compensation
* The loop must hold in both phases: in phi2 with the summation's 2 pF branch on the output and a
* feedback factor near 0.3, in phi1 with the integrating cap alone and a feedback factor near 1.
* Above its zero the loop gain levels off at about gm1 Rz times the feedback factor, so the
* nulling resistor stays below 1/gm1, or phi1 crosses 0 dB again near 0.7 GHz, where x1 and z lag.
XRZ1 x1 z1 vssa rppd w=1u l=6.5u b=0 m=1 $ 6.5 squares, one crossing in each phase
XRZ2 x2 z2 vssa rppd w=1u l=6.5u b=0 m=1 $ 6.5 squares, one crossing in each phase
XCM1 z1 outp cap_cmim w=16u l=16u $ crossover 100 MHz in phi2 and 400 MHz in phi1 at tt, 62 degrees in slow mode at ff_hot
XCM2 z2 outn cap_cmim w=16u l=16u $ crossover 100 MHz in phi2 and 400 MHz in phi1 at tt, 62 degrees in slow mode at ff_hot

* switched-capacitor common-mode sense
XCS1 outp cmfb cap_cmim w=8.1u l=8.1u $ well above the gate load
XCS2 outn cmfb cap_cmim w=8.1u l=8.1u $ well above the gate load
XCR1 r1 s cap_cmim w=5.8u l=5.8u $ half the sense cap, refreshed each cycle
XCR2 r2 s cap_cmim w=5.8u l=5.8u $ half the sense cap, refreshed each cycle

* refresh from vcm and vbn in phi2
* Both refresh caps share their lower plate, which is at vbn or cmfb, low enough for
* a single NMOS switch.
XSN1 r1 phi2 vcm vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP1 r1 phi2b vcm vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge injection
XSN2 r2 phi2 vcm vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP2 r2 phi2b vcm vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge injection
XSN3 s phi2 vbn vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection

* share with the sense caps in phi1
XSN5 r1 phi1 outp vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP5 r1 phi1b outp vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge injection
XSN6 r2 phi1 outn vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP6 r2 phi1b outn vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small charge injection
XSN7 s phi1 cmfb vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection

* wire loads
XCW1 x1 vssa cparasitic c=5f
XCW2 x2 vssa cparasitic c=5f
XCW3 outp vssa cparasitic c=10f
XCW4 outn vssa cparasitic c=10f
XCW5 cmfb vssa cparasitic c=3f
XCW6 vcn vssa cparasitic c=5f
XCW7 vcd vssa cparasitic c=5f
.ends
