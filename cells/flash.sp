* flash quantiser
.subckt flash wp wn vrefp vrefn phi1b strobeb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddd vssa

* threshold ladder
* 80 units from vrefn to vrefp, tap 0 15 units up; adjacent taps are two units apart,
* so a step is FS/40 at w, g FS/15 for the summation gain g = 0.375
XR1 laddertapm7 vrefn vssa rppd w=1u l=1.5u b=0 m=1  $ about 450 ohm, 19 uA from the reference
XR2 mid2 laddertapm7 vssa rppd w=1u l=1.5u b=0 m=1
XR3 laddertapm6 mid2 vssa rppd w=1u l=1.5u b=0 m=1
XR4 mid4 laddertapm6 vssa rppd w=1u l=1.5u b=0 m=1
XR5 laddertapm5 mid4 vssa rppd w=1u l=1.5u b=0 m=1
XR6 mid6 laddertapm5 vssa rppd w=1u l=1.5u b=0 m=1
XR7 laddertapm4 mid6 vssa rppd w=1u l=1.5u b=0 m=1
XR8 mid8 laddertapm4 vssa rppd w=1u l=1.5u b=0 m=1
XR9 laddertapm3 mid8 vssa rppd w=1u l=1.5u b=0 m=1
XR10 mid10 laddertapm3 vssa rppd w=1u l=1.5u b=0 m=1
XR11 laddertapm2 mid10 vssa rppd w=1u l=1.5u b=0 m=1
XR12 mid12 laddertapm2 vssa rppd w=1u l=1.5u b=0 m=1
XR13 laddertapm1 mid12 vssa rppd w=1u l=1.5u b=0 m=1
XR14 mid14 laddertapm1 vssa rppd w=1u l=1.5u b=0 m=1
XR15 laddertap0 mid14 vssa rppd w=1u l=1.5u b=0 m=1
XR16 mid16 laddertap0 vssa rppd w=1u l=1.5u b=0 m=1
XR17 laddertap1 mid16 vssa rppd w=1u l=1.5u b=0 m=1
XR18 mid18 laddertap1 vssa rppd w=1u l=1.5u b=0 m=1
XR19 laddertap2 mid18 vssa rppd w=1u l=1.5u b=0 m=1
XR20 mid20 laddertap2 vssa rppd w=1u l=1.5u b=0 m=1
XR21 laddertap3 mid20 vssa rppd w=1u l=1.5u b=0 m=1
XR22 mid22 laddertap3 vssa rppd w=1u l=1.5u b=0 m=1
XR23 laddertap4 mid22 vssa rppd w=1u l=1.5u b=0 m=1
XR24 mid24 laddertap4 vssa rppd w=1u l=1.5u b=0 m=1
XR25 laddertap5 mid24 vssa rppd w=1u l=1.5u b=0 m=1
XR26 mid26 laddertap5 vssa rppd w=1u l=1.5u b=0 m=1
XR27 laddertap6 mid26 vssa rppd w=1u l=1.5u b=0 m=1
XR28 mid28 laddertap6 vssa rppd w=1u l=1.5u b=0 m=1
XR29 laddertap7 mid28 vssa rppd w=1u l=1.5u b=0 m=1
XR30 top1 laddertap7 vssa rppd w=1u l=1.5u b=0 m=1
XR31 top2 top1 vssa rppd w=1u l=1.5u b=0 m=1
XR32 top3 top2 vssa rppd w=1u l=1.5u b=0 m=1
XR33 top4 top3 vssa rppd w=1u l=1.5u b=0 m=1
XR34 top5 top4 vssa rppd w=1u l=1.5u b=0 m=1
XR35 top6 top5 vssa rppd w=1u l=1.5u b=0 m=1
XR36 top7 top6 vssa rppd w=1u l=1.5u b=0 m=1
XR37 top8 top7 vssa rppd w=1u l=1.5u b=0 m=1
XR38 top9 top8 vssa rppd w=1u l=1.5u b=0 m=1
XR39 top10 top9 vssa rppd w=1u l=1.5u b=0 m=1
XR40 top11 top10 vssa rppd w=1u l=1.5u b=0 m=1
XR41 top12 top11 vssa rppd w=1u l=1.5u b=0 m=1
XR42 top13 top12 vssa rppd w=1u l=1.5u b=0 m=1
XR43 top14 top13 vssa rppd w=1u l=1.5u b=0 m=1
XR44 top15 top14 vssa rppd w=1u l=1.5u b=0 m=1
XR45 top16 top15 vssa rppd w=1u l=1.5u b=0 m=1
XR46 top17 top16 vssa rppd w=1u l=1.5u b=0 m=1
XR47 top18 top17 vssa rppd w=1u l=1.5u b=0 m=1
XR48 top19 top18 vssa rppd w=1u l=1.5u b=0 m=1
XR49 top20 top19 vssa rppd w=1u l=1.5u b=0 m=1
XR50 top21 top20 vssa rppd w=1u l=1.5u b=0 m=1
XR51 top22 top21 vssa rppd w=1u l=1.5u b=0 m=1
XR52 top23 top22 vssa rppd w=1u l=1.5u b=0 m=1
XR53 top24 top23 vssa rppd w=1u l=1.5u b=0 m=1
XR54 top25 top24 vssa rppd w=1u l=1.5u b=0 m=1
XR55 top26 top25 vssa rppd w=1u l=1.5u b=0 m=1
XR56 top27 top26 vssa rppd w=1u l=1.5u b=0 m=1
XR57 top28 top27 vssa rppd w=1u l=1.5u b=0 m=1
XR58 top29 top28 vssa rppd w=1u l=1.5u b=0 m=1
XR59 top30 top29 vssa rppd w=1u l=1.5u b=0 m=1
XR60 top31 top30 vssa rppd w=1u l=1.5u b=0 m=1
XR61 top32 top31 vssa rppd w=1u l=1.5u b=0 m=1
XR62 top33 top32 vssa rppd w=1u l=1.5u b=0 m=1
XR63 top34 top33 vssa rppd w=1u l=1.5u b=0 m=1
XR64 top35 top34 vssa rppd w=1u l=1.5u b=0 m=1
XR65 top36 top35 vssa rppd w=1u l=1.5u b=0 m=1
XR66 top37 top36 vssa rppd w=1u l=1.5u b=0 m=1
XR67 top38 top37 vssa rppd w=1u l=1.5u b=0 m=1
XR68 top39 top38 vssa rppd w=1u l=1.5u b=0 m=1
XR69 top40 top39 vssa rppd w=1u l=1.5u b=0 m=1
XR70 top41 top40 vssa rppd w=1u l=1.5u b=0 m=1
XR71 top42 top41 vssa rppd w=1u l=1.5u b=0 m=1
XR72 top43 top42 vssa rppd w=1u l=1.5u b=0 m=1
XR73 top44 top43 vssa rppd w=1u l=1.5u b=0 m=1
XR74 top45 top44 vssa rppd w=1u l=1.5u b=0 m=1
XR75 top46 top45 vssa rppd w=1u l=1.5u b=0 m=1
XR76 top47 top46 vssa rppd w=1u l=1.5u b=0 m=1
XR77 top48 top47 vssa rppd w=1u l=1.5u b=0 m=1
XR78 top49 top48 vssa rppd w=1u l=1.5u b=0 m=1
XR79 top50 top49 vssa rppd w=1u l=1.5u b=0 m=1
XR80 vrefp top50 vssa rppd w=1u l=1.5u b=0 m=1

* feed every tap through the same resistance
* Each series resistor tops its ladder node up to 25 units, so all taps recover from the
* kickback with about 8 ns: slow against the decision, fast against the cycle.
XRSM7 tapm7 laddertapm7 vssa rppd w=1u l=36.02u b=0 m=1
XRSM6 tapm6 laddertapm6 vssa rppd w=1u l=33.17u b=0 m=1
XRSM5 tapm5 laddertapm5 vssa rppd w=1u l=30.47u b=0 m=1
XRSM4 tapm4 laddertapm4 vssa rppd w=1u l=27.92u b=0 m=1
XRSM3 tapm3 laddertapm3 vssa rppd w=1u l=25.52u b=0 m=1
XRSM2 tapm2 laddertapm2 vssa rppd w=1u l=23.27u b=0 m=1
XRSM1 tapm1 laddertapm1 vssa rppd w=1u l=21.17u b=0 m=1
XRS0 tap0 laddertap0 vssa rppd w=1u l=19.22u b=0 m=1
XRS1 tap1 laddertap1 vssa rppd w=1u l=17.42u b=0 m=1
XRS2 tap2 laddertap2 vssa rppd w=1u l=15.77u b=0 m=1
XRS3 tap3 laddertap3 vssa rppd w=1u l=14.27u b=0 m=1
XRS4 tap4 laddertap4 vssa rppd w=1u l=12.92u b=0 m=1
XRS5 tap5 laddertap5 vssa rppd w=1u l=11.72u b=0 m=1
XRS6 tap6 laddertap6 vssa rppd w=1u l=10.67u b=0 m=1
XRS7 tap7 laddertap7 vssa rppd w=1u l=9.77u b=0 m=1

* tap caps
* A tap carries two gates, w carries fifteen; these caps give each gate the same share of
* capacitance on both, to ground and across each symmetric pair, so the kickback moves w
* and the taps alike.
XCTM7 tapm7 vssa cap_cmim w=17u l=17u $ 0.43 pF, two fifteenths of the 3.2 pF that holds w to ground
XCTM6 tapm6 vssa cap_cmim w=17u l=17u
XCTM5 tapm5 vssa cap_cmim w=17u l=17u
XCTM4 tapm4 vssa cap_cmim w=17u l=17u
XCTM3 tapm3 vssa cap_cmim w=17u l=17u
XCTM2 tapm2 vssa cap_cmim w=17u l=17u
XCTM1 tapm1 vssa cap_cmim w=17u l=17u
XCT0 tap0 vssa cap_cmim w=17u l=17u
XCT1 tap1 vssa cap_cmim w=17u l=17u
XCT2 tap2 vssa cap_cmim w=17u l=17u
XCT3 tap3 vssa cap_cmim w=17u l=17u
XCT4 tap4 vssa cap_cmim w=17u l=17u
XCT5 tap5 vssa cap_cmim w=17u l=17u
XCT6 tap6 vssa cap_cmim w=17u l=17u
XCT7 tap7 vssa cap_cmim w=17u l=17u
XCX1 tap1 tapm1 cap_cmim w=9.3u l=9.3u $ 0.13 pF, the share of the summing caps that w sees across the pair
XCX2 tap2 tapm2 cap_cmim w=9.3u l=9.3u
XCX3 tap3 tapm3 cap_cmim w=9.3u l=9.3u
XCX4 tap4 tapm4 cap_cmim w=9.3u l=9.3u
XCX5 tap5 tapm5 cap_cmim w=9.3u l=9.3u
XCX6 tap6 tapm6 cap_cmim w=9.3u l=9.3u
XCX7 tap7 tapm7 cap_cmim w=9.3u l=9.3u

* lift the common mode of w in phi1
* w leaves the summation at about 0.31 V; a 0.9 V step through these caps brings it to
* the common mode of the taps before the strobe.
XCEP wp lift cap_cmim w=8.7u l=8.7u $ 0.11 pF, set by the common mode of the taps at tt
XCEN wn lift cap_cmim w=8.7u l=8.7u
XPL lift phi1b vrefp vddd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=10.68u pd=10.68u $ holds the lift caps through the kickback
XNL lift phi1b vssa vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ to ground otherwise
XCL lift vssa cparasitic c=5f

* comparators
XQ0 wp wn tapm7 tap7 strobeb t0 tb0 vddd vssa comparator
XQ1 wp wn tapm6 tap6 strobeb t1 tb1 vddd vssa comparator
XQ2 wp wn tapm5 tap5 strobeb t2 tb2 vddd vssa comparator
XQ3 wp wn tapm4 tap4 strobeb t3 tb3 vddd vssa comparator
XQ4 wp wn tapm3 tap3 strobeb t4 tb4 vddd vssa comparator
XQ5 wp wn tapm2 tap2 strobeb t5 tb5 vddd vssa comparator
XQ6 wp wn tapm1 tap1 strobeb t6 tb6 vddd vssa comparator
XQ7 wp wn tap0 tap0 strobeb t7 tb7 vddd vssa comparator
XQ8 wp wn tap1 tapm1 strobeb t8 tb8 vddd vssa comparator
XQ9 wp wn tap2 tapm2 strobeb t9 tb9 vddd vssa comparator
XQ10 wp wn tap3 tapm3 strobeb t10 tb10 vddd vssa comparator
XQ11 wp wn tap4 tapm4 strobeb t11 tb11 vddd vssa comparator
XQ12 wp wn tap5 tapm5 strobeb t12 tb12 vddd vssa comparator
XQ13 wp wn tap6 tapm6 strobeb t13 tb13 vddd vssa comparator
XQ14 wp wn tap7 tapm7 strobeb t14 tb14 vddd vssa comparator
.ends
