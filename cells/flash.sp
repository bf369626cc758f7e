* flash quantiser
.subckt flash wp wn vrefp vrefn strobe t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddd vssa

* threshold ladder
* 28 units at each end and two units a step put adjacent taps FS/42 apart, which
* is g FS/15 for the summer gain g = 0.357; both are ratios of like parts
XR1 vrefp top1 vssa rppd w=1u l=1.5u b=0 m=1 $ about 450 ohm a unit, under 20 uA in all
XR2 top1 top2 vssa rppd w=1u l=1.5u b=0 m=1
XR3 top2 top3 vssa rppd w=1u l=1.5u b=0 m=1
XR4 top3 top4 vssa rppd w=1u l=1.5u b=0 m=1
XR5 top4 top5 vssa rppd w=1u l=1.5u b=0 m=1
XR6 top5 top6 vssa rppd w=1u l=1.5u b=0 m=1
XR7 top6 top7 vssa rppd w=1u l=1.5u b=0 m=1
XR8 top7 top8 vssa rppd w=1u l=1.5u b=0 m=1
XR9 top8 top9 vssa rppd w=1u l=1.5u b=0 m=1
XR10 top9 top10 vssa rppd w=1u l=1.5u b=0 m=1
XR11 top10 top11 vssa rppd w=1u l=1.5u b=0 m=1
XR12 top11 top12 vssa rppd w=1u l=1.5u b=0 m=1
XR13 top12 top13 vssa rppd w=1u l=1.5u b=0 m=1
XR14 top13 top14 vssa rppd w=1u l=1.5u b=0 m=1
XR15 top14 top15 vssa rppd w=1u l=1.5u b=0 m=1
XR16 top15 top16 vssa rppd w=1u l=1.5u b=0 m=1
XR17 top16 top17 vssa rppd w=1u l=1.5u b=0 m=1
XR18 top17 top18 vssa rppd w=1u l=1.5u b=0 m=1
XR19 top18 top19 vssa rppd w=1u l=1.5u b=0 m=1
XR20 top19 top20 vssa rppd w=1u l=1.5u b=0 m=1
XR21 top20 top21 vssa rppd w=1u l=1.5u b=0 m=1
XR22 top21 top22 vssa rppd w=1u l=1.5u b=0 m=1
XR23 top22 top23 vssa rppd w=1u l=1.5u b=0 m=1
XR24 top23 top24 vssa rppd w=1u l=1.5u b=0 m=1
XR25 top24 top25 vssa rppd w=1u l=1.5u b=0 m=1
XR26 top25 top26 vssa rppd w=1u l=1.5u b=0 m=1
XR27 top26 top27 vssa rppd w=1u l=1.5u b=0 m=1
XR28 top27 tap7 vssa rppd w=1u l=1.5u b=0 m=1
XR29 tap7 mid7 vssa rppd w=1u l=1.5u b=0 m=1
XR30 mid7 tap6 vssa rppd w=1u l=1.5u b=0 m=1
XR31 tap6 mid6 vssa rppd w=1u l=1.5u b=0 m=1
XR32 mid6 tap5 vssa rppd w=1u l=1.5u b=0 m=1
XR33 tap5 mid5 vssa rppd w=1u l=1.5u b=0 m=1
XR34 mid5 tap4 vssa rppd w=1u l=1.5u b=0 m=1
XR35 tap4 mid4 vssa rppd w=1u l=1.5u b=0 m=1
XR36 mid4 tap3 vssa rppd w=1u l=1.5u b=0 m=1
XR37 tap3 mid3 vssa rppd w=1u l=1.5u b=0 m=1
XR38 mid3 tap2 vssa rppd w=1u l=1.5u b=0 m=1
XR39 tap2 mid2 vssa rppd w=1u l=1.5u b=0 m=1
XR40 mid2 tap1 vssa rppd w=1u l=1.5u b=0 m=1
XR41 tap1 mid1 vssa rppd w=1u l=1.5u b=0 m=1
XR42 mid1 tap0 vssa rppd w=1u l=1.5u b=0 m=1
XR43 tap0 mid0 vssa rppd w=1u l=1.5u b=0 m=1
XR44 mid0 tapm1 vssa rppd w=1u l=1.5u b=0 m=1
XR45 tapm1 midm1 vssa rppd w=1u l=1.5u b=0 m=1
XR46 midm1 tapm2 vssa rppd w=1u l=1.5u b=0 m=1
XR47 tapm2 midm2 vssa rppd w=1u l=1.5u b=0 m=1
XR48 midm2 tapm3 vssa rppd w=1u l=1.5u b=0 m=1
XR49 tapm3 midm3 vssa rppd w=1u l=1.5u b=0 m=1
XR50 midm3 tapm4 vssa rppd w=1u l=1.5u b=0 m=1
XR51 tapm4 midm4 vssa rppd w=1u l=1.5u b=0 m=1
XR52 midm4 tapm5 vssa rppd w=1u l=1.5u b=0 m=1
XR53 tapm5 midm5 vssa rppd w=1u l=1.5u b=0 m=1
XR54 midm5 tapm6 vssa rppd w=1u l=1.5u b=0 m=1
XR55 tapm6 midm6 vssa rppd w=1u l=1.5u b=0 m=1
XR56 midm6 tapm7 vssa rppd w=1u l=1.5u b=0 m=1
XR57 tapm7 bottom1 vssa rppd w=1u l=1.5u b=0 m=1
XR58 bottom1 bottom2 vssa rppd w=1u l=1.5u b=0 m=1
XR59 bottom2 bottom3 vssa rppd w=1u l=1.5u b=0 m=1
XR60 bottom3 bottom4 vssa rppd w=1u l=1.5u b=0 m=1
XR61 bottom4 bottom5 vssa rppd w=1u l=1.5u b=0 m=1
XR62 bottom5 bottom6 vssa rppd w=1u l=1.5u b=0 m=1
XR63 bottom6 bottom7 vssa rppd w=1u l=1.5u b=0 m=1
XR64 bottom7 bottom8 vssa rppd w=1u l=1.5u b=0 m=1
XR65 bottom8 bottom9 vssa rppd w=1u l=1.5u b=0 m=1
XR66 bottom9 bottom10 vssa rppd w=1u l=1.5u b=0 m=1
XR67 bottom10 bottom11 vssa rppd w=1u l=1.5u b=0 m=1
XR68 bottom11 bottom12 vssa rppd w=1u l=1.5u b=0 m=1
XR69 bottom12 bottom13 vssa rppd w=1u l=1.5u b=0 m=1
XR70 bottom13 bottom14 vssa rppd w=1u l=1.5u b=0 m=1
XR71 bottom14 bottom15 vssa rppd w=1u l=1.5u b=0 m=1
XR72 bottom15 bottom16 vssa rppd w=1u l=1.5u b=0 m=1
XR73 bottom16 bottom17 vssa rppd w=1u l=1.5u b=0 m=1
XR74 bottom17 bottom18 vssa rppd w=1u l=1.5u b=0 m=1
XR75 bottom18 bottom19 vssa rppd w=1u l=1.5u b=0 m=1
XR76 bottom19 bottom20 vssa rppd w=1u l=1.5u b=0 m=1
XR77 bottom20 bottom21 vssa rppd w=1u l=1.5u b=0 m=1
XR78 bottom21 bottom22 vssa rppd w=1u l=1.5u b=0 m=1
XR79 bottom22 bottom23 vssa rppd w=1u l=1.5u b=0 m=1
XR80 bottom23 bottom24 vssa rppd w=1u l=1.5u b=0 m=1
XR81 bottom24 bottom25 vssa rppd w=1u l=1.5u b=0 m=1
XR82 bottom25 bottom26 vssa rppd w=1u l=1.5u b=0 m=1
XR83 bottom26 bottom27 vssa rppd w=1u l=1.5u b=0 m=1
XR84 bottom27 vrefn vssa rppd w=1u l=1.5u b=0 m=1

* hold the taps against kickback
XCT14 tap7 vssa cap_cmim w=18.25u l=18.25u $ 0.5 pF against the kickback of two gates
XCT13 tap6 vssa cap_cmim w=18.25u l=18.25u
XCT12 tap5 vssa cap_cmim w=18.25u l=18.25u
XCT11 tap4 vssa cap_cmim w=18.25u l=18.25u
XCT10 tap3 vssa cap_cmim w=18.25u l=18.25u
XCT9 tap2 vssa cap_cmim w=18.25u l=18.25u
XCT8 tap1 vssa cap_cmim w=18.25u l=18.25u
XCT7 tap0 vssa cap_cmim w=18.25u l=18.25u
XCT6 tapm1 vssa cap_cmim w=18.25u l=18.25u
XCT5 tapm2 vssa cap_cmim w=18.25u l=18.25u
XCT4 tapm3 vssa cap_cmim w=18.25u l=18.25u
XCT3 tapm4 vssa cap_cmim w=18.25u l=18.25u
XCT2 tapm5 vssa cap_cmim w=18.25u l=18.25u
XCT1 tapm6 vssa cap_cmim w=18.25u l=18.25u
XCT0 tapm7 vssa cap_cmim w=18.25u l=18.25u

* comparators, threshold (2k - 16)/15 FS at w
XQ0 wp wn tapm7 tap7 strobe t0 tb0 vddd vssa comparator
XQ1 wp wn tapm6 tap6 strobe t1 tb1 vddd vssa comparator
XQ2 wp wn tapm5 tap5 strobe t2 tb2 vddd vssa comparator
XQ3 wp wn tapm4 tap4 strobe t3 tb3 vddd vssa comparator
XQ4 wp wn tapm3 tap3 strobe t4 tb4 vddd vssa comparator
XQ5 wp wn tapm2 tap2 strobe t5 tb5 vddd vssa comparator
XQ6 wp wn tapm1 tap1 strobe t6 tb6 vddd vssa comparator
XQ7 wp wn tap0 tap0 strobe t7 tb7 vddd vssa comparator
XQ8 wp wn tap1 tapm1 strobe t8 tb8 vddd vssa comparator
XQ9 wp wn tap2 tapm2 strobe t9 tb9 vddd vssa comparator
XQ10 wp wn tap3 tapm3 strobe t10 tb10 vddd vssa comparator
XQ11 wp wn tap4 tapm4 strobe t11 tb11 vddd vssa comparator
XQ12 wp wn tap5 tapm5 strobe t12 tb12 vddd vssa comparator
XQ13 wp wn tap6 tapm6 strobe t13 tb13 vddd vssa comparator
XQ14 wp wn tap7 tapm7 strobe t14 tb14 vddd vssa comparator
.ends
