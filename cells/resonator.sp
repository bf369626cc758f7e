* resonator at half the clock rate
.subckt resonator inp inn outp outn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi2e ib vdda vssa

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

* integrating caps, each swaps sides every cycle so that the output changes sign
* and the common-mode charge keeps its polarity
XCIP ap bp2 cap_cmim w=11.5u l=11.5u $ 200 fF, b = 2
XCIN an bn2 cap_cmim w=11.5u l=11.5u $ 200 fF, b = 2

* orientation switches
XKAp ap keep sump vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ in the loop, well below the cap impedance
XFAp ap flip sumn vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ in the loop, well below the cap impedance
XKAn an keep sumn vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ in the loop, well below the cap impedance
XFAn an flip sump vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ in the loop, well below the cap impedance
XKBNp bp2 keep outp vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ output swing needs both types
XKBPp bp2 keepb outp bp2 sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.08u pd=52.08u $ well on the plate, no body effect
XFBNp bp2 flip outn vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ output swing needs both types
XFBPp bp2 flipb outn bp2 sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.08u pd=52.08u $ well on the plate, no body effect
XKBNn bn2 keep outn vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ output swing needs both types
XKBPn bn2 keepb outn bn2 sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.08u pd=52.08u $ well on the plate, no body effect
XFBNn bn2 flip outp vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ output swing needs both types
XFBPn bn2 flipb outp bn2 sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.08u pd=52.08u $ well on the plate, no body effect

* toggle on the falling edge of phi2
* The master and slave are clocked inverters that hold their output on the gate
* capacitance for one phase, so they need no keepers.
XA1P a1 q vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ master inverts q while phi2 is high
XA2P m phi2b a1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-up
XA2N m phi2 a2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XA1N a2 q vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XB1P b1 m vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slave inverts the master while phi2 is low
XB2P qb phi2 b1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-up
XB2N qb phi2b b2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XB1N b2 m vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XQP q qb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XQN q qb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum

* connect only while a phase is high, never in the gap
* keep = not (qb or (phi1b and phi2b))
XK1P k1 qb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XK2P keep phi1b k1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XK3P keep phi2b k1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XK1N keep qb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XK2N keep phi1b k2 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-down
XK3N k2 phi2b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-down
* flip = not (q or (phi1b and phi2b))
XF1P f1 q vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XF2P flip phi1b f1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XF3P flip phi2b f1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XF1N flip q vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XF2N flip phi1b f2 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-down
XF3N f2 phi2b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-down
* complements for the output-side gates
XKIN keepb keep vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XKIP keepb keep vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XFIN flipb flip vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XFIP flipb flip vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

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
