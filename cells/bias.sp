* constant-gm bias and vcmi
.subckt bias osr32 ib1 ib2 ib3 vcm vcmi vdda vddd vssa

* beta multiplier
XPA pg pg vdda vdda sg13_lv_pmos w=6.4u l=0.5u ng=2 as=2.176p ad=2.176p ps=14.16u pd=14.16u $ same density as the OTA input pairs, so their gm holds
XPB ng pg rs vdda sg13_lv_pmos w=25.6u l=0.5u ng=8 as=8.704p ad=8.704p ps=56.64u pd=56.64u $ four times XPA
XR1 vdda rs vssa rppd w=1u l=40u b=0 m=1 $ about 7 uA at tt
XNA pg ng vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit, long for mirror accuracy
XNB ng ng vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XCW1 pg vssa cparasitic c=5f
XCW2 ng vssa cparasitic c=5f

* start-up
XS1 start vssa vdda vdda sg13_lv_pmos w=0.5u l=20u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, under 1 uA
XS2 start ng vssa vssa sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ releases start once running
XS3 pg start vssa vssa sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pulls the core on

* output diode, doubled in slow mode so that every output halves
XPC no pg vdda vdda sg13_lv_pmos w=6.4u l=0.5u ng=2 as=2.176p ad=2.176p ps=14.16u pd=14.16u $ copy of XPA
XND no no vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XNE ne no vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XNW no osr32 ne vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ closes in slow mode
XCW3 no vssa cparasitic c=5f

* one whole unit to each OTA
XO1 ib1 no vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XO2 ib2 no vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit
XO3 ib3 no vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit

* vcm divided to 0.30 V
XRD1 vcm div vssa rhigh w=1u l=13u b=0 m=1 $ about 14 uA from the reference
XRD2 div vssa vssa rhigh w=1u l=16u b=0 m=1 $ 16/29 of vcm with the heads

* level shift by a replica of the follower
* XNC takes the replica current back out of the divider, so that div stays at the divided vcm.
XP3 gate pg vdda vdda sg13_lv_pmos w=6.4u l=0.5u ng=2 as=2.176p ad=2.176p ps=14.16u pd=14.16u $ copy of XPA
XNR gate gate div vssa sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ replica of the follower
XNC div ng vssa vssa sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ unit

* vcmi follower
XNF vdda gate vcmi vssa sg13_lv_nmos w=3u l=0.5u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ twice the replica's current in 1.5 times its width, which offsets its higher drain voltage
XNS vcmi ng vssa vssa sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ two units
XCD1 vcmi vssa cap_cmim w=26u l=26u $ absorbs the top-plate kicks
XCD2 vcmi vssa cap_cmim w=26u l=26u $ absorbs the top-plate kicks
XCW4 gate vssa cparasitic c=3f
.ends
