* flash quantiser
.subckt flash wp wn wreset vrefp vrefn phi2e strobeb t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 vddd vssa

* threshold ladder
* The ladder has 40 units of 17.5 mV. Tap 0 is 8 units above vrefn, at 0.34 V, and
* adjacent taps are a unit apart, so the threshold step is 2 FS/15 at w for a summation
* gain of 0.375. Every unit is drawn alike to keep the ratio over temperature.
XR1 ladderm7 vrefn vssa rppd w=2u l=2u b=0 m=1 $ about 0.3 kohm, 60 uA from the reference
XR2 wreset ladderm7 vssa rppd w=2u l=2u b=0 m=1
XR3 ladderm5 wreset vssa rppd w=2u l=2u b=0 m=1
XR4 ladderm4 ladderm5 vssa rppd w=2u l=2u b=0 m=1
XR5 ladderm3 ladderm4 vssa rppd w=2u l=2u b=0 m=1
XR6 ladderm2 ladderm3 vssa rppd w=2u l=2u b=0 m=1
XR7 ladderm1 ladderm2 vssa rppd w=2u l=2u b=0 m=1
XR8 ladder0 ladderm1 vssa rppd w=2u l=2u b=0 m=1
XR9 ladder1 ladder0 vssa rppd w=2u l=2u b=0 m=1
XR10 ladder2 ladder1 vssa rppd w=2u l=2u b=0 m=1
XR11 ladder3 ladder2 vssa rppd w=2u l=2u b=0 m=1
XR12 ladder4 ladder3 vssa rppd w=2u l=2u b=0 m=1
XR13 ladder5 ladder4 vssa rppd w=2u l=2u b=0 m=1
XR14 ladder6 ladder5 vssa rppd w=2u l=2u b=0 m=1
XR15 ladder7 ladder6 vssa rppd w=2u l=2u b=0 m=1
XR16 ladder_16 ladder7 vssa rppd w=2u l=2u b=0 m=1
XR17 ladder_17 ladder_16 vssa rppd w=2u l=2u b=0 m=1
XR18 ladder_18 ladder_17 vssa rppd w=2u l=2u b=0 m=1
XR19 ladder_19 ladder_18 vssa rppd w=2u l=2u b=0 m=1
XR20 ladder_20 ladder_19 vssa rppd w=2u l=2u b=0 m=1
XR21 ladder_21 ladder_20 vssa rppd w=2u l=2u b=0 m=1
XR22 ladder_22 ladder_21 vssa rppd w=2u l=2u b=0 m=1
XR23 ladder_23 ladder_22 vssa rppd w=2u l=2u b=0 m=1
XR24 ladder_24 ladder_23 vssa rppd w=2u l=2u b=0 m=1
XR25 ladder_25 ladder_24 vssa rppd w=2u l=2u b=0 m=1
XR26 ladder_26 ladder_25 vssa rppd w=2u l=2u b=0 m=1
XR27 ladder_27 ladder_26 vssa rppd w=2u l=2u b=0 m=1
XR28 ladder_28 ladder_27 vssa rppd w=2u l=2u b=0 m=1
XR29 ladder_29 ladder_28 vssa rppd w=2u l=2u b=0 m=1
XR30 ladder_30 ladder_29 vssa rppd w=2u l=2u b=0 m=1
XR31 ladder_31 ladder_30 vssa rppd w=2u l=2u b=0 m=1
XR32 ladder_32 ladder_31 vssa rppd w=2u l=2u b=0 m=1
XR33 ladder_33 ladder_32 vssa rppd w=2u l=2u b=0 m=1
XR34 ladder_34 ladder_33 vssa rppd w=2u l=2u b=0 m=1
XR35 ladder_35 ladder_34 vssa rppd w=2u l=2u b=0 m=1
XR36 ladder_36 ladder_35 vssa rppd w=2u l=2u b=0 m=1
XR37 ladder_37 ladder_36 vssa rppd w=2u l=2u b=0 m=1
XR38 ladder_38 ladder_37 vssa rppd w=2u l=2u b=0 m=1
XR39 ladder_39 ladder_38 vssa rppd w=2u l=2u b=0 m=1
XR40 vrefp ladder_39 vssa rppd w=2u l=2u b=0 m=1

* ladder wiring
* Each node keeps its wiring load. A ladder of resistors alone stopped a run at
* ss_cold with a timestep too small at the strobe edge.
XCL1 ladderm7 vssa cparasitic c=2f
XCL2 wreset vssa cparasitic c=2f
XCL3 ladderm5 vssa cparasitic c=2f
XCL4 ladderm4 vssa cparasitic c=2f
XCL5 ladderm3 vssa cparasitic c=2f
XCL6 ladderm2 vssa cparasitic c=2f
XCL7 ladderm1 vssa cparasitic c=2f
XCL8 ladder0 vssa cparasitic c=2f
XCL9 ladder1 vssa cparasitic c=2f
XCL10 ladder2 vssa cparasitic c=2f
XCL11 ladder3 vssa cparasitic c=2f
XCL12 ladder4 vssa cparasitic c=2f
XCL13 ladder5 vssa cparasitic c=2f
XCL14 ladder6 vssa cparasitic c=2f
XCL15 ladder7 vssa cparasitic c=2f
XCL16 ladder_16 vssa cparasitic c=2f
XCL17 ladder_17 vssa cparasitic c=2f
XCL18 ladder_18 vssa cparasitic c=2f
XCL19 ladder_19 vssa cparasitic c=2f
XCL20 ladder_20 vssa cparasitic c=2f
XCL21 ladder_21 vssa cparasitic c=2f
XCL22 ladder_22 vssa cparasitic c=2f
XCL23 ladder_23 vssa cparasitic c=2f
XCL24 ladder_24 vssa cparasitic c=2f
XCL25 ladder_25 vssa cparasitic c=2f
XCL26 ladder_26 vssa cparasitic c=2f
XCL27 ladder_27 vssa cparasitic c=2f
XCL28 ladder_28 vssa cparasitic c=2f
XCL29 ladder_29 vssa cparasitic c=2f
XCL30 ladder_30 vssa cparasitic c=2f
XCL31 ladder_31 vssa cparasitic c=2f
XCL32 ladder_32 vssa cparasitic c=2f
XCL33 ladder_33 vssa cparasitic c=2f
XCL34 ladder_34 vssa cparasitic c=2f
XCL35 ladder_35 vssa cparasitic c=2f
XCL36 ladder_36 vssa cparasitic c=2f
XCL37 ladder_37 vssa cparasitic c=2f
XCL38 ladder_38 vssa cparasitic c=2f
XCL39 ladder_39 vssa cparasitic c=2f

* reset level of w
* w is reset 6 units under tap 0, and the loop-filter plates lift it by that much in
* phi1, so w meets the taps at their common mode.
XCRESET wreset vssa cap_cmim w=36.5u l=36.5u $ 2 pF, holds the level while w returns to it

* sample the taps with w
XMSM7 tapm7 phi2e ladderm7 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 kohm with the ladder at ss_cold, 3.6 ns into the tap
XMSM6 tapm6 phi2e wreset vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSM5 tapm5 phi2e ladderm5 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSM4 tapm4 phi2e ladderm4 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSM3 tapm3 phi2e ladderm3 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSM2 tapm2 phi2e ladderm2 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMSM1 tapm1 phi2e ladderm1 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS0 tap0 phi2e ladder0 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS1 tap1 phi2e ladder1 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS2 tap2 phi2e ladder2 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS3 tap3 phi2e ladder3 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS4 tap4 phi2e ladder4 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS5 tap5 phi2e ladder5 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS6 tap6 phi2e ladder6 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS7 tap7 phi2e ladder7 vssa sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* tap caps
* A tap carries two gates and w fifteen. Each gate gets the same share of capacitance on
* both, to ground and across its pair, so the kick of the pairs moves taps and w alike.
XCTM7 tapm7 vssa cap_cmim w=16.3u l=16.3u $ 0.4 pF, two fifteenths of the 3 pF anchored on w
XCTM6 tapm6 vssa cap_cmim w=16.3u l=16.3u
XCTM5 tapm5 vssa cap_cmim w=16.3u l=16.3u
XCTM4 tapm4 vssa cap_cmim w=16.3u l=16.3u
XCTM3 tapm3 vssa cap_cmim w=16.3u l=16.3u
XCTM2 tapm2 vssa cap_cmim w=16.3u l=16.3u
XCTM1 tapm1 vssa cap_cmim w=16.3u l=16.3u
XCT0 tap0 vssa cap_cmim w=16.3u l=16.3u
XCT1 tap1 vssa cap_cmim w=16.3u l=16.3u
XCT2 tap2 vssa cap_cmim w=16.3u l=16.3u
XCT3 tap3 vssa cap_cmim w=16.3u l=16.3u
XCT4 tap4 vssa cap_cmim w=16.3u l=16.3u
XCT5 tap5 vssa cap_cmim w=16.3u l=16.3u
XCT6 tap6 vssa cap_cmim w=16.3u l=16.3u
XCT7 tap7 vssa cap_cmim w=16.3u l=16.3u
XCX1 tap1 tapm1 cap_cmim w=9.3u l=9.3u $ 0.13 pF, two fifteenths of the 1 pF that the input caps put across w
XCX2 tap2 tapm2 cap_cmim w=9.3u l=9.3u
XCX3 tap3 tapm3 cap_cmim w=9.3u l=9.3u
XCX4 tap4 tapm4 cap_cmim w=9.3u l=9.3u
XCX5 tap5 tapm5 cap_cmim w=9.3u l=9.3u
XCX6 tap6 tapm6 cap_cmim w=9.3u l=9.3u
XCX7 tap7 tapm7 cap_cmim w=9.3u l=9.3u
XCWM7 tapm7 vssa cparasitic c=5f
XCWM6 tapm6 vssa cparasitic c=5f
XCWM5 tapm5 vssa cparasitic c=5f
XCWM4 tapm4 vssa cparasitic c=5f
XCWM3 tapm3 vssa cparasitic c=5f
XCWM2 tapm2 vssa cparasitic c=5f
XCWM1 tapm1 vssa cparasitic c=5f
XCW0 tap0 vssa cparasitic c=5f
XCW1 tap1 vssa cparasitic c=5f
XCW2 tap2 vssa cparasitic c=5f
XCW3 tap3 vssa cparasitic c=5f
XCW4 tap4 vssa cparasitic c=5f
XCW5 tap5 vssa cparasitic c=5f
XCW6 tap6 vssa cparasitic c=5f
XCW7 tap7 vssa cparasitic c=5f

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
