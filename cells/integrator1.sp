* first integrator
.subckt integrator1 inp inn outp outn sump sumn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib vdda vssa

* input sampling
XBP inp bp phi1 phi1b vdda vssa bootstrap
XBN inn bn phi1 phi1b vdda vssa bootstrap
XCSP tp bp cap_cmim w=33.6u l=33.6u $ 1.7 pF sets kT/C
XCSN tn bn cap_cmim w=33.6u l=33.6u $ 1.7 pF sets kT/C
XTVP tp phi1e vcmi vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.4u pd=21.4u $ settles with the bootstrap in phi1
XTVN tn phi1e vcmi vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=21.4u pd=21.4u $ settles with the bootstrap in phi1

* charge transfer
* The bottom plates meet near vcm, where a transmission gate is tens of kilohms at ss_cold,
* so the short is bootstrapped. The DAC holds the summing nodes' common mode.
XTSP tp phi2e sump vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.7u pd=42.7u $ pole well above the loop bandwidth
XTSN tn phi2e sumn vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.7u pd=42.7u $ pole well above the loop bandwidth
XBS bp bn phi2 phi2b vdda vssa bootstrap

* integrating caps
XCIP sump outp cap_cmim w=33.6u l=33.6u $ a1 = 1
XCIN sumn outn cap_cmim w=33.6u l=33.6u $ a1 = 1

* amplifier, summing node sump on the inverting input
XOTA sumn sump outp outn vcm phi1 phi1b phi2 phi2b ib vdda vssa ota1

* wire loads
XCW1 sump vssa cparasitic c=50f
XCW2 sumn vssa cparasitic c=50f
XCW3 tp vssa cparasitic c=20f
XCW4 tn vssa cparasitic c=20f
XCW5 bp vssa cparasitic c=20f
XCW6 bn vssa cparasitic c=20f
XCW7 outp vssa cparasitic c=20f
XCW8 outn vssa cparasitic c=20f
.ends
