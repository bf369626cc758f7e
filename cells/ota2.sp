* second integrator and resonator OTA
.subckt ota2 inp inn outp outn vcm phi1 phi1b phi2 phi2b ib vdda vssa

* bias mirrors
XMD ib ib vdda vdda sg13_lv_pmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ takes one bias unit
XMT tail ib vdda vdda sg13_lv_pmos w=9.6u l=0.5u ng=6 as=3.264p ad=3.264p ps=23.28u pd=23.28u $ 6 units
XMBN vbn ib vdda vdda sg13_lv_pmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ one unit for the replica
XMBC vcn ib vdda vdda sg13_lv_pmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ one unit
XMBD vcd ib vdda vdda sg13_lv_pmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ one unit
XMN rb vbn vssa vssa sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=2.38p ps=15.36u pd=15.36u $ replica of the loads
XMNC vbn vcn rb vssa sg13_lv_nmos w=3u l=0.3u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ holds the replica at the loads' drain voltage
XMC vcn vcn rc vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dense, so the loads keep some margin above vdsat
XRC rc vssa vssa rppd w=1u l=60u b=0 m=1 $ adds a drop that scales with the bias current
XMCD vcd vcd rd vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ gate of the second-stage cascodes
XRD rd vssa vssa rppd w=1u l=60u b=0 m=1 $ as XRC

* input pair
XM1 x1 inp tail tail sg13_lv_pmos w=14u l=0.45u ng=4 as=4.76p ad=4.76p ps=30.72u pd=30.72u $ gm for the bandwidth, short so x1 stays light under the nulling resistor
XM2 x2 inn tail tail sg13_lv_pmos w=14u l=0.45u ng=4 as=4.76p ad=4.76p ps=30.72u pd=30.72u $ gm for the bandwidth, short so x1 stays light under the nulling resistor

* cascoded loads
XM5 x1 vcn b1 vssa sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u $ low vdsat, x1 sits only one vgs above ground
XM6 x2 vcn b2 vssa sg13_lv_nmos w=12u l=0.3u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u $ low vdsat, x1 sits only one vgs above ground
XM7 b1 vbn vssa vssa sg13_lv_nmos w=28u l=1u ng=8 as=9.52p ad=9.52p ps=61.44u pd=61.44u $ four times the replica: the pair's share and the correction
XM8 b2 vbn vssa vssa sg13_lv_nmos w=28u l=1u ng=8 as=9.52p ad=9.52p ps=61.44u pd=61.44u $ four times the replica: the pair's share and the correction

* common-mode correction into the first-stage outputs
* The share is injected at x1 and x2 rather than at the cascode sources, so that the
* loop can still lift the first stage when the input pair is cut off.
XMS pd cmfb vssa vssa sg13_lv_nmos w=7u l=1u ng=2 as=2.38p ad=2.38p ps=15.36u pd=15.36u $ as the replica, the correction at rest covers the mirror spread
XMR pd pd vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ short, keeps the mirror pole high
XMI1 x1 pd vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of XMR
XMI2 x2 pd vdda vdda sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of XMR

* cascoded second stage
XM9 y1 x1 vssa vssa sg13_lv_nmos w=18u l=0.3u ng=6 as=6.12p ad=6.12p ps=40.08u pd=40.08u $ short, so x1 carries little gate capacitance
XM10 y2 x2 vssa vssa sg13_lv_nmos w=18u l=0.3u ng=6 as=6.12p ad=6.12p ps=40.08u pd=40.08u $ short, so x1 carries little gate capacitance
XM9C outp vcd y1 vssa sg13_lv_nmos w=60u l=0.3u ng=6 as=20.4p ad=20.4p ps=124.08u pd=124.08u $ gain of the second stage
XM10C outn vcd y2 vssa sg13_lv_nmos w=60u l=0.3u ng=6 as=20.4p ad=20.4p ps=124.08u pd=124.08u $ gain of the second stage
XM11 outp ib vdda vdda sg13_lv_pmos w=41.6u l=0.5u ng=26 as=14.144p ad=14.144p ps=100.88u pd=100.88u $ 26 units, slews the summation load
XM12 outn ib vdda vdda sg13_lv_pmos w=41.6u l=0.5u ng=26 as=14.144p ad=14.144p ps=100.88u pd=100.88u $ 26 units, slews the summation load

* miller compensation
* As in ota1, the loop must hold in phi2 with the summation's 0.5 pF branch and in phi1 with the
* integrating cap alone, so the nulling resistor stays near 1/gm1 (3.5 kohm at tt). A larger one
* also lets more of the phi2e kick through to the resonator's swap.
XRZ1 x1 z1 vssa rppd w=1u l=14u b=0 m=1 $ 14 squares, gm1 Rz near 1
XRZ2 x2 z2 vssa rppd w=1u l=14u b=0 m=1 $ 14 squares, gm1 Rz near 1
XCM1 z1 outp cap_cmim w=9.5u l=9.5u $ 90 to 100 MHz crossover in phi2, 280 to 350 MHz in phi1 at tt; weakest the resonator's phi1 loop, 65 degrees at ss_cold_bcs
XCM2 z2 outn cap_cmim w=9.5u l=9.5u $ 90 to 100 MHz crossover in phi2, 280 to 350 MHz in phi1 at tt; weakest the resonator's phi1 loop, 65 degrees at ss_cold_bcs

* switched-capacitor common-mode sense
XCS1 outp cmfb cap_cmim w=5.8u l=5.8u $ well above the gate load
XCS2 outn cmfb cap_cmim w=5.8u l=5.8u $ well above the gate load
XCSD cmfb vssa cap_cmim w=10u l=10u $ divides the sense down, slows the common-mode loop
XCR1 r1 s cap_cmim w=4.1u l=4.1u $ half the sense cap, refreshed each cycle
XCR2 r2 s cap_cmim w=4.1u l=4.1u $ half the sense cap, refreshed each cycle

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
XCW3 outp vssa cparasitic c=5f
XCW4 outn vssa cparasitic c=5f
XCW5 cmfb vssa cparasitic c=3f
XCW6 vcn vssa cparasitic c=5f
XCW7 vcd vssa cparasitic c=5f
.ends
