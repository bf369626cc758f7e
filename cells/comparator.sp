* StrongARM comparator with threshold pair
.subckt comparator inp inn refp refn clk q qb vddd vssa

* invert the strobe
XMCP clkb clk vddd vddd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives tail and four resets
XMCN clkb clk vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half the PMOS

* tail switch
XMT tail clkb vddd vddd sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ small drop at four input currents

* signal and threshold pairs
* PMOS inputs because they match better per area and sit lower than vddd - 0.55 V
XM1 dp inp tail vddd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ area for offset, short for speed
XM2 dn inn tail vddd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ matched to XM1
XM3 dp refn tail vddd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ equal to the signal pair
XM4 dn refp tail vddd sg13_lv_pmos w=24u l=0.5u ng=4 as=8.16p ad=8.16p ps=48.68u pd=48.68u $ equal to the signal pair

* regenerative latch
XM5 x y dp vddd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ longer than minimum for matching
XM6 y x dn vddd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to XM5
XM7 x y vssa vssa sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls the losing side back
XM8 y x vssa vssa sg13_lv_nmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to XM7

* reset to ground
XMR1 dp clkb vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ clears in the strobe low time
XMR2 dn clkb vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ as XMR1
XMR3 x clkb vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ as XMR1
XMR4 y clkb vssa vssa sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ as XMR1

* buffer the latch outputs
* the threshold sits high because both outputs rise about 0.5 V together before they
* split, and a low threshold would set and reset the latch at once
XMB1 xb x vssa vssa sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ weak pull-down
XMB2 xb x vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ strong pull-up
XMB3 yb y vssa vssa sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ as XMB1
XMB4 yb y vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMB2

* hold the decision
XMS1 q yb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light gate
XMS2 q qb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light gate
XMS3 q yb s1 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair
XMS4 s1 qb vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair
XMS5 qb xb vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of XMS1
XMS6 qb q vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of XMS2
XMS7 qb xb s2 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of XMS3
XMS8 s2 q vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mirror of XMS4
.ends
