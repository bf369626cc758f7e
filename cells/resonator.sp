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
XTSP tp phi2 sump vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ pole well above the loop bandwidth, opens after the caps split
XTSN tn phi2 sumn vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XTSP
XVNP bp phi2 vcm vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ in the transfer path, sized at ss_cold
XVPP bp phi2b vcm vcm sg13_lv_pmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u $ well on vcm
XVNN bn phi2 vcm vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u $ in the transfer path, sized at ss_cold
XVPN bn phi2b vcm vcm sg13_lv_pmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=85.44u pd=85.44u $ well on vcm

* integrating caps, each swaps sides every cycle so that the output changes sign
* and the common-mode charge keeps its polarity
XCIP ap bp2 cap_cmim w=11.5u l=11.5u $ 200 fF, b = 2
XCIN an bn2 cap_cmim w=11.5u l=11.5u $ 200 fF, b = 2

* orientation switches
* The summing-node side opens on the early phases and the output side on the late ones. The
* caps then leave the summing nodes before the output-side gates and the summation's tracking
* gates inject their signal-dependent charge, which would otherwise move the summing nodes apart
* and carry the difference across to the other side when the caps swap.
* The output-side PMOS wells sit on vcm. A well on its plate would sit at one output while
* the flip switch's other side sits at the other, and beyond about +-0.5 V differential that
* junction conducts from one output to the other, hot, and slows the last of a full-scale step.
* On vcm no junction sees more than the 0.35 V of a full-scale output, and the PMOS has no body
* effect at mid-rail, where the NMOS is weakest; on vdda it lost 12 degrees of the resonator's
* phase-1 margin at ss_cold.
XKAp ap keep sump vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ in the loop, well below the cap impedance
XFAp ap flip sumn vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ in the loop, well below the cap impedance
XKAn an keep sumn vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ in the loop, well below the cap impedance
XFAn an flip sump vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ in the loop, well below the cap impedance
XKBNp bp2 keepl outp vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ output swing needs both types
XKBPp bp2 keeplb outp vcm sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.08u pd=52.08u $ twice the NMOS for the holes' mobility, well on vcm (see above)
XFBNp bp2 flipl outn vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ output swing needs both types
XFBPp bp2 fliplb outn vcm sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.08u pd=52.08u $ twice the NMOS for the holes' mobility, well on vcm (see above)
XKBNn bn2 keepl outn vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ output swing needs both types
XKBPn bn2 keeplb outn vcm sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.08u pd=52.08u $ twice the NMOS for the holes' mobility, well on vcm (see above)
XFBNn bn2 flipl outp vssa sg13_lv_nmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u $ output swing needs both types
XFBPn bn2 fliplb outp vcm sg13_lv_pmos w=24u l=0.13u ng=6 as=8.16p ad=8.16p ps=52.08u pd=52.08u $ twice the NMOS for the holes' mobility, well on vcm (see above)

* orientation state, a master open in phi2 and a slave open in phi1
* The latches are clocked by the two non-overlapping phases, so a change can't race
* through both however phi1b or phi2b is skewed against its phase. The orientation is
* read from the master in phi1 and from the slave in phi2, which hold the same value.
XA1P a1 y vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ master inverts y while phi2 is high
XA2P m phi2b a1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-up
XA2N m phi2 a2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XA1N a2 y vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XMIN mb m vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XMIP mb m vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XB1P b1 mb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slave inverts mb while phi1 is high
XB2P y phi1b b1 vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series pull-up
XB2N y phi1 b2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XB1N b2 mb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XYIN yb y vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XYIP yb y vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
* keepers, weak enough for the clocked inverters to overwrite
XMKN m mb vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds m through phi1 and the operating point
XMKP m mb vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds m through phi1 and the operating point
XYKN y yb vssa vssa sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds y through phi2 and the operating point
XYKP y yb vdda vdda sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ holds y through phi2 and the operating point

* early controls for the summing-node side, high only while a phase is high
* The caps must leave the summing nodes before the kick of the other phi2e switches reaches
* them: the loop can't recover that fast, and the difference left on the summing nodes
* carries across when the caps swap, as an error of the swap that grows with the output.
* keep = phi1e and m or phi2e and y
XKO1N keep phi1b ko1 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ opens the summing side 0.29 ns after phi2e at ss_cold
XKO2N keep mb ko1 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as above
XKO3N ko1 phi2b vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as above
XKO4N ko1 yb vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as above
XKO1P ko2 phi1b vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ twice the NMOS, both edges alike
XKO2P keep mb ko2 vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as above
XKO3P ko3 phi2b vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as above
XKO4P keep yb ko3 vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as above
* flip = phi1e and mb or phi2e and yb
XFO1N flip phi1b fo1 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XKO1N
XFO2N flip m fo1 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XKO1N
XFO3N fo1 phi2b vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XKO1N
XFO4N fo1 y vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as XKO1N
XFO1P fo2 phi1b vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XKO1P
XFO2P flip m fo2 vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XKO1P
XFO3P fo3 phi2b vdda vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XKO1P
XFO4P flip y fo3 vdda sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as XKO1P
* late controls for the output side
* keepl = phi1 and m or phi2 and y
XLK1N keeplb phi1 lk1 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, so the output side opens after the summing side
XLK2N lk1 m vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XLK3N keeplb phi2 lk2 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XLK4N lk2 y vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XLK1P lk3 phi1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as above
XLK2P lk3 m vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as above
XLK3P keeplb phi2 lk3 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as above
XLK4P keeplb y lk3 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as above
XLKIN keepl keeplb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XLKIP keepl keeplb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
* flipl = phi1 and mb or phi2 and yb
XLF1N fliplb phi1 lf1 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XLK1N to XLK4P
XLF2N lf1 mb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XLK1N to XLK4P
XLF3N fliplb phi2 lf2 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XLK1N to XLK4P
XLF4N lf2 yb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XLK1N to XLK4P
XLF1P lf3 phi1 vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XLK1N to XLK4P
XLF2P lf3 mb vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XLK1N to XLK4P
XLF3P fliplb phi2 lf3 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XLK1N to XLK4P
XLF4P fliplb yb lf3 vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XLK1N to XLK4P
XLFIN flipl fliplb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XLFIP flipl fliplb vdda vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum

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
