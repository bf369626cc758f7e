* StrongARM comparator with threshold pair
.subckt comparator inp inn refp refn strobeb q qb vddd vssa

* tail switch
XMT tail strobeb vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10.68u pd=10.68u

* signal and threshold pairs
* Fifteen of these gates load w, so their area sets the summation gain that the ladder
* assumes and the common-mode kick at the strobe. At 10u/1u the gain fell by 3% and the
* top threshold moved by 0.3 LSB. The long channel keeps the current-factor mismatch,
* which follows the absolute length spread, under the threshold mismatch.
XM1 dp inp tail vddd sg13_lv_pmos w=6u l=1u ng=2 as=1.53p ad=1.02p ps=9.36u pd=6.68u $ 6 um2, 0.9 mV threshold spread
XM2 dn inn tail vddd sg13_lv_pmos w=6u l=1u ng=2 as=1.53p ad=1.02p ps=9.36u pd=6.68u
XM3 dp refn tail vddd sg13_lv_pmos w=6u l=1u ng=2 as=1.53p ad=1.02p ps=9.36u pd=6.68u
XM4 dn refp tail vddd sg13_lv_pmos w=6u l=1u ng=2 as=1.53p ad=1.02p ps=9.36u pd=6.68u

* regenerative latch
* The PMOS half is strong against the pairs, so dp and dn stay below the tail while the
* pairs integrate. A weaker one took over the decision, and its own spread dominated.
XM5 x y dp vddd sg13_lv_pmos w=16u l=0.25u ng=4 as=3.4p ad=2.72p ps=21.4u pd=17.36u $ 2u/0.5u gave 6.8 mV at w
XM6 y x dn vddd sg13_lv_pmos w=16u l=0.25u ng=4 as=3.4p ad=2.72p ps=21.4u pd=17.36u
* The NMOS half is long and weak, so x and y rise further on the pairs' difference, passed
* by M5 and M6, before it regenerates. With the 0.5 um resets the offset at w at ff_hot was
* 6.8 mV at 4u/1u and 5.5 mV at 4u/2u. 4u/3u gave 5.1 mV, but it decided on 15 mV at w in
* 5.4 ns at ss_hot (2.5 ns at 4u/1u, 3.9 ns at 4u/2u) and held 0.6 mV of the previous
* decision at ff_hot.
XM7 x y vssa vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 um2
XM8 y x vssa vssa sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* reset while the strobe is low
* The tail opens before the resets let go, so the pairs' current passes through them for a
* moment and their spread is left on dp, dn, x and y: 0.5 um took the offset at w at ff_hot
* from 7.9 to 6.8 mV. Longer ones on dp and dn cut it further but moved the ss_hot thresholds
* past 0.15 LSB.
XMR1 dp strobeb vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 dn strobeb vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 x strobeb vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 y strobeb vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold the decision until the next one
* x and y pass a threshold before they split, so a set device already conducts then and
* its gate charge depends on the output it holds. Minimum set devices keep that memory
* under 0.2 mV. At 1.5 um the comparator toggled within 2.5 mV of its threshold.
XMK1 q qb vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak keeper
XMK2 q qb vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMK3 qb q vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ weak keeper
XMK4 qb q vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1 q x vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ w below the threshold clears q
XMS2 qb y vssa vssa sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.05p ad=0.05p ps=0.98u pd=0.98u $ w above the threshold sets q

* wiring
XCTAIL tail vssa cparasitic c=4f
XCDP dp vssa cparasitic c=2f
XCDN dn vssa cparasitic c=2f
XCX x vssa cparasitic c=8f
XCY y vssa cparasitic c=8f
XCQ q vssa cparasitic c=2f
XCQB qb vssa cparasitic c=2f
.ends
