* feedforward summation
.subckt summer up un i1p i1n i2p i2n rp rn wp wn wreset phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb vdda vssa

* summing caps, weights 1 : 1 : 0.25 : 0.25
* the positive inputs sum on wn and the negative ones on wp, because charge
* sharing in phi1 inverts the tracked sum
XCUP wn bup cap_cmim w=36.5u l=36.5u $ 2 pF, twice the flash gate load per branch and more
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
XMT1P b1p phi2 i1p vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tau under 1 ns with 2 pF
XPT1P b1p phi2b i1p vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS
XMT1N b1n phi2 i1n vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tau under 1 ns with 2 pF
XPT1N b1n phi2b i1n vdda sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS
XMT2P b2p phi2 i2p vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ scaled with its cap
XPT2P b2p phi2b i2p vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMT2N b2n phi2 i2n vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ scaled with its cap
XPT2N b2n phi2b i2n vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMTRP brp phi2 rp vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ scaled with its cap
XPTRP brp phi2b rp vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMTRN brn phi2 rn vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ scaled with its cap
XPTRN brn phi2b rn vdda sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS

* short the bottom plates across once phi2 falls
* shorting instead of switching to vcm keeps the output common mode at vcm and
* halves the resistance seen by the differential charge
* the shorts close on phi2 rather than phi1 so that w has settled through the
* non-overlap gap before the strobe, which rises only 0.3 ns after phi1
XMSU bup phi2b bun vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ settles 2 pF in under 0.5 ns
XPSU bup phi2 bun vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ twice the NMOS
XMS1 b1p phi2b b1n vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ settles 2 pF in under 0.5 ns
XPS1 b1p phi2 b1n vdda sg13_lv_pmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u $ twice the NMOS
XMS2 b2p phi2b b2n vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ scaled with its cap
XPS2 b2p phi2 b2n vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice the NMOS
XMSR brp phi2b brn vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ scaled with its cap
XPSR brp phi2 brn vdda sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ twice the NMOS

* reset the summing nodes, opened early
* The reset level is vrefn, below the ladder's middle: when the strobe rises, the 15
* comparators' PMOS inputs kick the floating w up by about 0.35 V, which brings its common
* mode near the taps' 0.55 V as the pairs decide. Reset to vcm, w sat 0.3 V above the taps,
* the signal pairs starved and the top comparator never tripped.
XMRP wp phi2e wreset vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ clears the kickback of 6 pF in a few ns
XMRN wn phi2e wreset vssa sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as XMRP

* wiring
XCWP wp vssa cparasitic c=30f
XCWN wn vssa cparasitic c=30f
XCWUP bup vssa cparasitic c=10f
XCWUN bun vssa cparasitic c=10f
.ends
