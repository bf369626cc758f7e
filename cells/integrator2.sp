* second integrator
.subckt integrator2 inp inn outp outn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib vdda vssa

* input sampling
* Each PMOS well sits on the bottom plate, which keeps the body effect off the gate near vcm.
XINP inp phi1 bp vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ input near vcm, sized at ss_cold
XIPP inp phi1b bp bp sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u $ input near vcm, sized at ss_cold
XINN inn phi1 bn vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ input near vcm, sized at ss_cold
XIPN inn phi1b bn bn sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u $ input near vcm, sized at ss_cold
XCSP tp bp cap_cmim w=16.3u l=16.3u $ 400 fF, twice the integrating cap
XCSN tn bn cap_cmim w=16.3u l=16.3u $ 400 fF, twice the integrating cap
XTVP tp phi1e vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ top plate to vcmi
XTVN tn phi1e vcmi vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ top plate to vcmi

* charge transfer, bottom plates to vcm
* Taking each bottom plate to vcm, rather than shorting the two together, gives the
* summing nodes a common-mode path in phi2.
XTSP tp phi2e sump vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pole well above the loop bandwidth
XTSN tn phi2e sumn vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pole well above the loop bandwidth
XVNP bp phi2 vcm vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ in the transfer path, sized at ss_cold
XVPP bp phi2b vcm vcm sg13_lv_pmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u $ well on vcm
XVNN bn phi2 vcm vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ in the transfer path, sized at ss_cold
XVPN bn phi2b vcm vcm sg13_lv_pmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u $ well on vcm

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
XCW5 bp vssa cparasitic c=10f
XCW6 bn vssa cparasitic c=10f
.ends
