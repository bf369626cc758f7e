* second integrator and resonator OTA
.subckt ota2 inp inn outp outn vcm phi1 phi1b phi2 phi2b ib vdda vssa

* bias mirrors
XMD ib ib vdda vdda sg13_lv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 5 uA in fast mode
XMT tail ib vdda vdda sg13_lv_pmos w=7.5u l=0.4u ng=5 as=2.55p ad=2.55p ps=18.4u pd=18.4u $ five times the diode
XMBN vbn ib vdda vdda sg13_lv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ diode current, keeps vbn devices wide
XMBC vcn ib vdda vdda sg13_lv_pmos w=0.75u l=0.4u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ half the diode current
XMN rb vbn vssa vssa sg13_lv_nmos w=1.67u l=1u ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u $ replica of the load density
XMNC vbn vcn rb vssa sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ holds the replica at the load drain voltage
XMC vcn vcn rc vssa sg13_lv_nmos w=0.2u l=1u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u $ eight times the cascode density
XRC rc vssa vssa rppd w=0.5u l=37.5u b=0 m=1 $ low enough that the cascodes stay saturated at ff_hot

* input pair
XM1 a1 inp tail tail sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=3.4p ps=21.4u pd=21.4u $ gm for the target bandwidth
XM2 a2 inn tail tail sg13_lv_pmos w=10u l=0.3u ng=2 as=3.4p ad=3.4p ps=21.4u pd=21.4u $ gm for the target bandwidth

* cascodes
XM3 x1 vssa a1 vdda sg13_lv_pmos w=7u l=0.3u ng=2 as=2.38p ad=2.38p ps=15.4u pd=15.4u $ low density, vsg between the pair and the second-stage gate
XM4 x2 vssa a2 vdda sg13_lv_pmos w=7u l=0.3u ng=2 as=2.38p ad=2.38p ps=15.4u pd=15.4u $ low density, vsg between the pair and the second-stage gate
XM5 x1 vcn b1 vssa sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low vdsat, gain of the first stage
XM6 x2 vcn b2 vssa sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ low vdsat, gain of the first stage

* loads
XM7 b1 vbn vssa vssa sg13_lv_nmos w=5u l=1u ng=3 as=1.7p ad=1.7p ps=12u pd=12u $ fingers as wide as the vbn replica
XM8 b2 vbn vssa vssa sg13_lv_nmos w=5u l=1u ng=3 as=1.7p ad=1.7p ps=12u pd=12u $ fingers as wide as the vbn replica

* common-mode correction, a rising sense node lifts x1 and x2
XMS ps cmfb vssa vssa sg13_lv_nmos w=1.67u l=1u ng=1 as=0.568p ad=0.568p ps=4.02u pd=4.02u $ vbn density, so the share matches at rest
XMSC pd vcn ps vssa sg13_lv_nmos w=1.6u l=0.5u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u $ same drain voltage as the loads
XMR pd pd vdda vdda sg13_lv_pmos w=1.5u l=0.4u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ mirror of the share
XMI1 b1 pd vdda vdda sg13_lv_pmos w=0.75u l=0.4u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ share into the cascode source
XMI2 b2 pd vdda vdda sg13_lv_pmos w=0.75u l=0.4u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ share into the cascode source

* second stage
XM9 outp x1 vssa vssa sg13_lv_nmos w=16u l=0.3u ng=8 as=5.44p ad=5.44p ps=37.4u pd=37.4u $ gm2 places the second pole
XM10 outn x2 vssa vssa sg13_lv_nmos w=16u l=0.3u ng=8 as=5.44p ad=5.44p ps=37.4u pd=37.4u $ gm2 places the second pole
XM11 outp ib vdda vdda sg13_lv_pmos w=30u l=0.4u ng=20 as=10.2p ad=10.2p ps=73.6u pd=73.6u $ 20 times the diode
XM12 outn ib vdda vdda sg13_lv_pmos w=30u l=0.4u ng=20 as=10.2p ad=10.2p ps=73.6u pd=73.6u $ 20 times the diode

* miller compensation
XRZ1 x1 z1 vssa rppd w=1u l=7.0u b=0 m=1 $ zero moved into the left half plane
XRZ2 x2 z2 vssa rppd w=1u l=7.0u b=0 m=1 $ zero moved into the left half plane
XCM1 z1 outp cap_cmim w=6.0u l=6.0u $ sets the unity-gain frequency
XCM2 z2 outn cap_cmim w=6.0u l=6.0u $ sets the unity-gain frequency

* switched-capacitor common-mode sense
XCS1 outp cmfb cap_cmim w=5.8u l=5.8u $ well above the gate load
XCS2 outn cmfb cap_cmim w=5.8u l=5.8u $ well above the gate load
XCR1 r1 s1 cap_cmim w=4.1u l=4.1u $ half the sense cap, refreshed each cycle
XCR2 r2 s2 cap_cmim w=4.1u l=4.1u $ half the sense cap, refreshed each cycle

* refresh from vcm and vbn in phi2
XSN1 r1 phi2 vcm vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP1 r1 phi2b vcm vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSN2 r2 phi2 vcm vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP2 r2 phi2b vcm vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSN3 s1 phi2 vbn vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP3 s1 phi2b vbn vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSN4 s2 phi2 vbn vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP4 s2 phi2b vbn vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection

* share with the sense caps in phi1
XSN5 r1 phi1 outp vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP5 r1 phi1b outp vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSN6 r2 phi1 outn vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP6 r2 phi1b outn vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSN7 s1 phi1 cmfb vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP7 s1 phi1b cmfb vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSN8 s2 phi1 cmfb vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection
XSP8 s2 phi1b cmfb vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small charge injection

* wire loads
XCW1 x1 vssa cparasitic c=5f
XCW2 x2 vssa cparasitic c=5f
XCW3 outp vssa cparasitic c=5f
XCW4 outn vssa cparasitic c=5f
XCW5 cmfb vssa cparasitic c=3f
.ends
