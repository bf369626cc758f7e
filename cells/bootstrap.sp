* bootstrapped input switch
.subckt bootstrap in out phi phib vdda vssa

* main switch
XMS in gate out vssa sg13_lv_nmos w=12u l=0.13u ng=6 as=4.08p ad=4.08p ps=24.7u pd=24.7u $ under 300 ohm at ss_cold

* boost capacitor
XCB top bottom cap_cmim w=15u l=15u $ 340 fF, about eight times the gate node, so the bottom plate dips under 0.1 V

* charge top to vdda while off
XMT top gate vdda top sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ well on the boosted node
XMB bottom phib vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ bottom plate reset

* discharge gate while off
XMC gate vdda discharge vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ cascode, wide so that its source stays near vdda less a threshold
XMD discharge phib vssa vssa sg13_lv_nmos w=0.5u l=0.4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long, limits the discharge current that XMC follows
* hold the cascode's source at vdda while on
* Left floating, it sat a threshold below vdda, and XMC then carried the boosted gate's
* whole excess over it, 1.56 V at ss_cold with a 0.9 V input.
XMG discharge phib vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, only holds the node

* boosted gate while on
XMP gate pgate top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate rise within 1 ns
XMI bottom gate in vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ bottom plate follows input

* gate of the PMOS pass device
XMF pgate gate bottom vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds pgate on bottom
XMK pgate phi bottom vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ starts the boost
XMH pgate phi vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ keeps pass device off
.ends
