* second integrator
.subckt integrator2 inp inn outp outn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb ib vdda vssa

* input sampling
XINP inp phi1 bp vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ input near vcm
XIPP inp phi1b bp vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ input near vcm
XINN inn phi1 bn vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ input near vcm
XIPN inn phi1b bn vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ input near vcm
XCSP tp bp cap_cmim w=16.3u l=16.3u $ 400 fF, twice the integrating cap
XCSN tn bn cap_cmim w=16.3u l=16.3u $ 400 fF, twice the integrating cap
XTVP tp phi1e vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ top plate to vcmi
XTVN tn phi1e vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ top plate to vcmi

* charge transfer
XTSP tp phi2e sump vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pole well above the loop bandwidth
XTSN tn phi2e sumn vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pole well above the loop bandwidth
XBSN bp phi2 bn vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ bottom plates shorted
XBSP bp phi2b bn vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bottom plates shorted

* integrating caps
XCIP sump outp cap_cmim w=11.5u l=11.5u $ 200 fF, a2 = 2
XCIN sumn outn cap_cmim w=11.5u l=11.5u $ 200 fF, a2 = 2

* amplifier, summing node sump on the inverting input
XOTA sumn sump outp outn vcm phi1 phi1b phi2 phi2b ib vdda vssa ota2

* wire loads
XCW1 sump vssa cparasitic c=10f
XCW2 sumn vssa cparasitic c=10f
XCW3 outp vssa cparasitic c=10f
XCW4 outn vssa cparasitic c=10f
.ends
