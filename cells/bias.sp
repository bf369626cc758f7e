* constant-gm bias and vcmi
.subckt bias osr32 ib1 ib2 ib3 vcmi vdda vddd vssa

* beta multiplier
XP1 nb np vdda vdda sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ mirror of the core
XP2 np np vdda vdda sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ mirror of the core
XN1 nb nb vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit device
XN2 np nb ns vssa sg13_lv_nmos w=8u l=1u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u $ four units
XR1 ns vssa vssa rppd w=1u l=40.0u b=0 m=1 $ 10 uA core current
XCW1 nb vssa cparasitic c=5f

* start-up
XS1 start vssa vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, under 1 uA
XS2 start nb vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ releases start once running
XS3 np start vssa vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls the mirror on

* mode select
XIP fast osr32 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
XIN fast osr32 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter

* ota1 current, 20 uA in fast mode
XO1A ib1 nb vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, always on
XO1B d1 nb vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit, fast mode only
XW1 ib1 fast d1 vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ mode switch

* ota2 currents, 5 uA each in fast mode
XO2A ib2 nb vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ quarter unit, always on
XO2B d2 nb vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ quarter unit, fast mode only
XW2 ib2 fast d2 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mode switch
XO3A ib3 nb vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ quarter unit, always on
XO3B d3 nb vssa vssa sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ quarter unit, fast mode only
XW3 ib3 fast d3 vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ mode switch

* vcmi reference, core current into a resistor
XP3 gate np vdda vdda sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ core current
XNR gate gate ref vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of the follower density
XR2 ref vssa vssa rppd w=1u l=122.0u b=0 m=1 $ 0.30 V at the core current

* vcmi follower
XNF vdda gate vcmi vssa sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ twice the replica
XNS vcmi nb vssa vssa sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ twenty microamps sink
XCD1 vcmi vssa cap_cmim w=26u l=26u $ absorbs the top-plate kicks
XCD2 vcmi vssa cap_cmim w=26u l=26u $ absorbs the top-plate kicks
.ends
