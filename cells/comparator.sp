* StrongARM comparator with threshold pair
.subckt comparator inp inn refp refn strobeb q qb vddd vssa

* tail switch
XMT tail strobeb vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10.68u pd=10.68u $ keeps the pairs at high overdrive, which cuts their common-mode sensitivity

* signal and threshold pairs
* The pairs are small so that their gate charge kicks w and the taps by tens of mV only.
XM1 dp inp tail vddd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3 um2 for about 1.3 mV of threshold spread each
XM2 dn inn tail vddd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ matched to XM1
XM3 dp refn tail vddd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ equal to the signal pair
XM4 dn refp tail vddd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ equal to the signal pair

* regenerative latch
XM5 x y dp vddd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 um2, its spread counts almost fully at the input
XM6 y x dn vddd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM5
XM7 x y vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 um2, because 0.3 um2 gave 11 mV of offset at w
XM8 y x vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM7

* reset while the strobe is low
XMR1 dp strobeb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ clears in the strobe low time
XMR2 dn strobeb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMR1
XMR3 x strobeb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMR1
XMR4 y strobeb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMR1

* hold the decision until the next one
* x or y at the rail overrides the weak keeper. Both rise together only to about one
* threshold before they split, where the pull-downs are still far weaker than the keeper.
XMK1 q qb vddd vddd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak keeper
XMK2 q qb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper
XMK3 qb q vddd vddd sg13_lv_pmos w=0.5u l=0.3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak keeper
XMK4 qb q vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeper
XMS1 q x vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ w below the threshold clears q
XMS2 qb y vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ w above the threshold sets q

* wiring
XCTAIL tail vssa cparasitic c=4f
XCDP dp vssa cparasitic c=2f
XCDN dn vssa cparasitic c=2f
XCX x vssa cparasitic c=2f
XCY y vssa cparasitic c=2f
XCQ q vssa cparasitic c=2f
XCQB qb vssa cparasitic c=2f
.ends
