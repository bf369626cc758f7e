* two-phase clock generator
.subckt clockgen clk phi1 phi1b phi2 phi2b phi1e phi2e strobe strobeb vddd vssa

* invert the clock
XMCN clockn clk vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ drives two gates of each phase-1 stack
XMCP clockn clk vddd vddd sg13_lv_pmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u $ twice the NMOS

* early phase 1 once phi2 is low
* Each phase reads the other's late phase through an rppd into its own gate load, so
* that the other phase has reached ground before this one starts.
XRF1 phi2 phi2held vssa rppd w=1u l=9u b=0 m=1 $ 2.4 kohm into about 0.2 pF of gates
XMA1 phi1e clockn vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ 0.6 pF in about 0.3 ns
XMB1 phi1e phi2held vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ as XMA1
XMC1 stacke1 clockn vddd vddd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=69.44u pd=69.44u $ series pair, four times the NMOS
XMD1 phi1e phi2held stacke1 vddd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=69.44u pd=69.44u $ as XMC1
XMK1 phi1b phi1e vssa vssa sg13_lv_nmos w=16u l=0.13u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u $ 1.5 pF in about 0.3 ns
XML1 phi1b phi1e vddd vddd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=69.44u pd=69.44u $ twice the NMOS

* late phase 1, up with phi1e and down after it
* phi1 starts from the same edge of phi2held as phi1e, so both rise together.
XMG1 early1n phi1e vssa vssa sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ drives 0.1 pF of gates through XRE1
XMH1 early1n phi1e vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u $ twice the NMOS
XRE1 early1n early1held vssa rppd w=1u l=10u b=0 m=1 $ 2.6 kohm, keeps phi1 about 0.4 ns behind phi1e
XMI1 phi1 clockn pull1 vssa sg13_lv_nmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=69.44u pd=69.44u $ series with XMM1, 1.5 pF in about 0.4 ns
XMJ1 phi1 phi2held pull1 vssa sg13_lv_nmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=69.44u pd=69.44u $ as XMI1
XMM1 pull1 early1held vssa vssa sg13_lv_nmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=69.44u pd=69.44u $ as XMI1
XMN1 stack1 clockn vddd vddd sg13_lv_pmos w=64u l=0.13u ng=16 as=21.8p ad=21.8p ps=138.9u pd=138.9u $ series pair, twice XMP1
XMO1 phi1 phi2held stack1 vddd sg13_lv_pmos w=64u l=0.13u ng=16 as=21.8p ad=21.8p ps=138.9u pd=138.9u $ as XMN1
XMP1 phi1 early1held vddd vddd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=69.44u pd=69.44u $ holds phi1 until phi1e has fallen

* early phase 2 once phi1 is low
XRF2 phi1 phi1held vssa rppd w=1u l=9u b=0 m=1 $ 2.4 kohm into about 0.2 pF of gates
XMA2 phi2e clk vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ 0.6 pF in about 0.3 ns
XMB2 phi2e phi1held vssa vssa sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u $ as XMA2
XMC2 stacke2 clk vddd vddd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=69.44u pd=69.44u $ series pair, four times the NMOS
XMD2 phi2e phi1held stacke2 vddd sg13_lv_pmos w=32u l=0.13u ng=8 as=10.9p ad=10.9p ps=69.44u pd=69.44u $ as XMC2
XMK2 phi2b phi2e vssa vssa sg13_lv_nmos w=11u l=0.13u ng=4 as=3.74p ad=3.74p ps=24.72u pd=24.72u $ 1 pF in about 0.3 ns
XML2 phi2b phi2e vddd vddd sg13_lv_pmos w=22u l=0.13u ng=8 as=7.48p ad=7.48p ps=49.44u pd=49.44u $ twice the NMOS

* late phase 2, up with phi2e and down after it
XMG2 early2n phi2e vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives 70 fF of gates through XRE2
XMH2 early2n phi2e vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS
XRE2 early2n early2held vssa rppd w=1u l=10u b=0 m=1 $ 2.6 kohm, keeps phi2 about 0.4 ns behind phi2e
XMI2 phi2 clk pull2 vssa sg13_lv_nmos w=22u l=0.13u ng=8 as=7.48p ad=7.48p ps=49.44u pd=49.44u $ series with XMM2, 1 pF in about 0.4 ns
XMJ2 phi2 phi1held pull2 vssa sg13_lv_nmos w=22u l=0.13u ng=8 as=7.48p ad=7.48p ps=49.44u pd=49.44u $ as XMI2
XMM2 pull2 early2held vssa vssa sg13_lv_nmos w=22u l=0.13u ng=8 as=7.48p ad=7.48p ps=49.44u pd=49.44u $ as XMI2
XMN2 stack2 clk vddd vddd sg13_lv_pmos w=44u l=0.13u ng=16 as=15p ad=15p ps=98.88u pd=98.88u $ series pair, twice XMP2
XMO2 phi2 phi1held stack2 vddd sg13_lv_pmos w=44u l=0.13u ng=16 as=15p ad=15p ps=98.88u pd=98.88u $ as XMN2
XMP2 phi2 early2held vddd vddd sg13_lv_pmos w=22u l=0.13u ng=8 as=7.48p ad=7.48p ps=49.44u pd=49.44u $ holds phi2 until phi2e has fallen

* delay the strobe from phi1
* An rppd and MIM delay stands in for an inverter chain because one smooth ramp costs the
* simulator far fewer steps. The inverter trips near half the supply, so the delay is
* about 0.7 RC at any supply, and RC grows at the slow corners, as w's settling does.
XRD phi1 delayed vssa rppd w=0.5u l=50u b=0 m=1 $ 26 kohm
XCD delayed vssa cap_cmim w=10u l=10u $ 150 fF, RC about 4 ns
XMW delayedn delayed vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum, one gate pair
XMX delayedn delayed vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS

* strobe while the clock is high and the delay has passed, so it falls with phi1e
XMQ strobe clockn vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drops the strobe ahead of phi1
XMR strobe delayedn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum
XMS stacks delayedn vddd vddd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u $ series pair, the strobe rises in about 0.3 ns
XMT strobe clockn stacks vddd sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=2.04p ps=13.36u pd=13.36u $ as XMS
XMU strobeb strobe vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ 15 tails and resets; strobeb falls in 0.4 ns (90% to 10%) at tt
XMV strobeb strobe vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u $ twice the NMOS

* wiring
XCW1 clockn vssa cparasitic c=10f
XCW2 early1n vssa cparasitic c=5f
XCW3 early2n vssa cparasitic c=5f
XCW4 delayed vssa cparasitic c=5f
XCW5 delayedn vssa cparasitic c=2f
XCW6 strobe vssa cparasitic c=5f
.ends
