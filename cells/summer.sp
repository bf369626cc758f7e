* feedforward summation
.subckt summer up un i1p i1n i2p i2n rp rn wp wn wreset vrefp vrefn phi1 phi1b phi2 phi2b phi2e vdda vssa

* summing caps, weights 1 : 1 : 0.25 : 0.25
* the positive inputs sum on wn and the negative ones on wp, because moving the bottom
* plates off their inputs in phi1 inverts the tracked sum
XCUP wn bup cap_cmim w=36.5u l=36.5u $ 2 pF, well above the flash gate load
XC1P wn b1p cap_cmim w=36.5u l=36.5u $ same weight as the input
XC2P wn b2p cap_cmim w=18.25u l=18.25u $ quarter weight
XCRP wn brp cap_cmim w=18.25u l=18.25u $ quarter weight
XCUN wp bun cap_cmim w=36.5u l=36.5u $ mirror of the positive side
XC1N wp b1n cap_cmim w=36.5u l=36.5u $ mirror of the positive side
XC2N wp b2n cap_cmim w=18.25u l=18.25u $ mirror of the positive side
XCRN wp brn cap_cmim w=18.25u l=18.25u $ mirror of the positive side

* track the input in phi2
XBUP up bup phi2 phi2b vdda vssa bootstrap
XBUN un bun phi2 phi2b vdda vssa bootstrap

* track the loop filter in phi2
* Sized at ss_cold, where both devices of a gate at 0.55 V are near threshold and a
* 10 um pair is about 9.5 kohm.
XMT1P b1p phi2 i1p vssa sg13_lv_nmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=94.7u pd=94.7u $ about 1.2 kohm at ss_cold, 2.4 ns with 2 pF
XPT1P b1p phi2b i1p vdda sg13_lv_pmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=94.7u pd=94.7u $ equal to the NMOS
XMT1N b1n phi2 i1n vssa sg13_lv_nmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=94.7u pd=94.7u $ as XMT1P
XPT1N b1n phi2b i1n vdda sg13_lv_pmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=94.7u pd=94.7u $ as XPT1P
XMT2P b2p phi2 i2p vssa sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=28.08u pd=28.08u $ about 4 kohm at ss_cold, 2 ns with 0.5 pF
XPT2P b2p phi2b i2p vdda sg13_lv_pmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=28.08u pd=28.08u $ equal to the NMOS
XMT2N b2n phi2 i2n vssa sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=28.08u pd=28.08u $ as XMT2P
XPT2N b2n phi2b i2n vdda sg13_lv_pmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=28.08u pd=28.08u $ as XPT2P
XMTRP brp phi2 rp vssa sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=28.08u pd=28.08u $ as XMT2P
XPTRP brp phi2b rp vdda sg13_lv_pmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=28.08u pd=28.08u $ as XPT2P
XMTRN brn phi2 rn vssa sg13_lv_nmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=28.08u pd=28.08u $ as XMT2P
XPTRN brn phi2b rn vdda sg13_lv_pmos w=24u l=0.13u ng=4 as=4.08p ad=4.08p ps=28.08u pd=28.08u $ as XPT2P

* short the input plates across in phi1
* The input pair keeps its own common mode, so the input common mode never reaches w.
XMSU bup phi1 bun vssa sg13_lv_nmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=94.7u pd=94.7u $ about 1.2 kohm at ss_cold, 1.2 ns with 2 pF a side
XPSU bup phi1b bun vdda sg13_lv_pmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=94.7u pd=94.7u $ equal to the NMOS

* anchor the loop-filter plates in phi1
* The anchors hold w's common mode on 3 pF a side against the kick of the flash, which
* takes tens of ohms. A gate at vcm is over 1 kohm at ss_cold. The I1 plates go to vrefp
* and the others to vrefn, so w's common mode rises by 0.1 V and each branch keeps its
* differential weight.
XPA1P b1p phi1b vrefp vdda sg13_lv_pmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=94.7u pd=94.7u $ about 50 ohm at ss_cold
XPA1N b1n phi1b vrefp vdda sg13_lv_pmos w=80u l=0.13u ng=16 as=13.6p ad=13.6p ps=94.7u pd=94.7u
XNA2P b2p phi1 vrefn vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ about 70 ohm at ss_cold
XNA2N b2n phi1 vrefn vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u
XNARP brp phi1 vrefn vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u
XNARN brn phi1 vrefn vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=23.4u pd=23.4u

* reset the summing nodes to the flash's reset level, opened early
XMRP wp phi2e wreset vssa sg13_lv_nmos w=12u l=0.13u ng=2 as=2.04p ad=2.04p ps=14.68u pd=14.68u $ under 0.2 kohm at 0.24 V, 1 ns with 5.4 pF
XMRN wn phi2e wreset vssa sg13_lv_nmos w=12u l=0.13u ng=2 as=2.04p ad=2.04p ps=14.68u pd=14.68u

* wiring
XCWP wp vssa cparasitic c=30f
XCWN wn vssa cparasitic c=30f
XCWUP bup vssa cparasitic c=10f
XCWUN bun vssa cparasitic c=10f
XCW1P b1p vssa cparasitic c=10f
XCW1N b1n vssa cparasitic c=10f
XCW2P b2p vssa cparasitic c=5f
XCW2N b2n vssa cparasitic c=5f
XCWRP brp vssa cparasitic c=5f
XCWRN brn vssa cparasitic c=5f
.ends
