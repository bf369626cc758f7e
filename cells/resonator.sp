* resonator at half the clock rate
.subckt resonator inp inn outp outn vcm vcmi phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb ib vdda vssa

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

* integrating caps, each swaps sides every cycle so that the output changes sign
* and the common-mode charge keeps its polarity
XCIP ap bp2 cap_cmim w=11.5u l=11.5u $ 200 fF, b = 2
XCIN an bn2 cap_cmim w=11.5u l=11.5u $ 200 fF, b = 2

* orientation switches
XKAp ap keep sump vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ in the loop, well below the cap impedance
XFAp ap flip sumn vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ in the loop, well below the cap impedance
XKBNp bp2 keep outp vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26u pd=26u $ output swing needs both types
XKBPp bp2 keepb outp vdda sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.1u pd=52.1u $ output swing needs both types
XFBNp bp2 flip outn vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26u pd=26u $ output swing needs both types
XFBPp bp2 flipb outn vdda sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.1u pd=52.1u $ output swing needs both types
XKAn an keep sumn vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ in the loop, well below the cap impedance
XFAn an flip sump vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.4u pd=17.4u $ in the loop, well below the cap impedance
XKBNn bn2 keep outn vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26u pd=26u $ output swing needs both types
XKBPn bn2 keepb outn vdda sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.1u pd=52.1u $ output swing needs both types
XFBNn bn2 flip outp vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26u pd=26u $ output swing needs both types
XFBPn bn2 flipb outp vdda sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.1u pd=52.1u $ output swing needs both types

* toggle on the falling edge of phi2
* master follows qb while phi2 is high
XM1N qb phi2 m vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XM1P qb phi2b m vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XM2N mb m vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XM2P mb m vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XM3N mf mb vssa vssa sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XM3P mf mb vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XM4N mf phi2b m vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XM4P mf phi2 m vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
* slave follows the master while phi2 is low
XS1N mb phi2b s vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XS1P mb phi2 s vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XS2N q s vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XS2P q s vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XS3N sf q vssa vssa sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XS3P sf q vdda vdda sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
XS4N sf phi2 s vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XS4P sf phi2b s vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XQN qb q vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XQP qb q vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

* connect only while a phase is high, never in the gap
* keep = not (q or (phi1b and phi2b))
XK1P k1 q vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XK2P keep phi1b k1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XK3P keep phi2b k1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XK1N keep q vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XK2N keep phi1b k2 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-down
XK3N k2 phi2b vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-down
* flip = not (qb or (phi1b and phi2b))
XF1P f1 qb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XF2P flip phi1b f1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XF3P flip phi2b f1 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series pull-up
XF1N flip qb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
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
.ends
