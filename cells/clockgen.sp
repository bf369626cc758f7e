* two-phase clock generator
.subckt clockgen clk phi1 phi1b phi2 phi2b phi1e phi1eb phi2e phi2eb strobe vddd vssa

* buffer the clock
XMN1 clockn clk vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small load on the clock pin
XMP1 clockn clk vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMN2 clockp clockn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one gate input
XMP2 clockp clockn vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS

* start phase 1 once phase 2 is off
XMNNOR1a early1 clockn vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series PMOS doubled
XMNNOR1b early1 feedback2 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XMPNOR1a nor1stack clockn vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked, four times the NMOS
XMPNOR1b early1 feedback2 nor1stack vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as above
XMN10 early1n early1 vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives four branches
XMP10 early1n early1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ twice the NMOS

* hold the late phase 1 about 0.5 ns longer
XMN11 delay1a early1n vssa vssa sg13_lv_nmos w=0.5u l=0.75u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets the delay
XMP11 delay1a early1n vddd vddd sg13_lv_pmos w=1u l=0.75u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMN12 delay1n delay1a vssa vssa sg13_lv_nmos w=0.5u l=0.75u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second half of the delay
XMP12 delay1n delay1a vddd vddd sg13_lv_pmos w=1u l=0.75u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMNNAND1a nand1stack early1n vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series NMOS doubled
XMNNAND1b late1 delay1n nand1stack vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as above
XMPNAND1a late1 early1n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parallel, same as the NMOS
XMPNAND1b late1 delay1n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as above

* drive phi1 and phi1b
XMN13 phi1buffer late1 vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fanout about six
XMP13 phi1buffer late1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ twice the NMOS
XMN14 phi1 phi1buffer vssa vssa sg13_lv_nmos w=10u l=0.13u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ phase load about 1.5 pF
XMP14 phi1 phi1buffer vddd vddd sg13_lv_pmos w=20u l=0.13u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u $ twice the NMOS
XMN15 phi1bbuffer1 late1 vssa vssa sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ matched to the phase path
XMP15 phi1bbuffer1 late1 vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ twice the NMOS
XMN16 phi1bbuffer2 phi1bbuffer1 vssa vssa sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ fanout about four
XMP16 phi1bbuffer2 phi1bbuffer1 vddd vddd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u $ twice the NMOS
XMN17 phi1b phi1bbuffer2 vssa vssa sg13_lv_nmos w=10u l=0.13u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ complement load about 1.5 pF
XMP17 phi1b phi1bbuffer2 vddd vddd sg13_lv_pmos w=20u l=0.13u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u $ twice the NMOS

* drive the early phase 1
XMN18 phi1ebuffer1 early1n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to the late path
XMP18 phi1ebuffer1 early1n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMN19 phi1ebuffer2 phi1ebuffer1 vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fanout about three
XMP19 phi1ebuffer2 phi1ebuffer1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ twice the NMOS
XMN1A phi1e phi1ebuffer2 vssa vssa sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u $ early phase load about 0.6 pF
XMP1A phi1e phi1ebuffer2 vddd vddd sg13_lv_pmos w=10u l=0.13u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ twice the NMOS
XMN1B phi1ebbuffer early1n vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fanout about five
XMP1B phi1ebbuffer early1n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMN1C phi1eb phi1ebbuffer vssa vssa sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u $ early phase load about 0.6 pF
XMP1C phi1eb phi1ebbuffer vddd vddd sg13_lv_pmos w=10u l=0.13u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ twice the NMOS

* feed phase 1 back to the other side
XMN1D feedback1n phi1 vssa vssa sg13_lv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets the non-overlap
XMP1D feedback1n phi1 vddd vddd sg13_lv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMN1E feedback1 feedback1n vssa vssa sg13_lv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second half of the gap
XMP1E feedback1 feedback1n vddd vddd sg13_lv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS

* start phase 2 once phase 1 is off
XMNNOR2a early2 clockp vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series PMOS doubled
XMNNOR2b early2 feedback1 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XMPNOR2a nor2stack clockp vddd vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ stacked, four times the NMOS
XMPNOR2b early2 feedback1 nor2stack vddd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as above
XMN20 early2n early2 vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives four branches
XMP20 early2n early2 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ twice the NMOS

* hold the late phase 2 about 0.5 ns longer
XMN21 delay2a early2n vssa vssa sg13_lv_nmos w=0.5u l=0.75u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets the delay
XMP21 delay2a early2n vddd vddd sg13_lv_pmos w=1u l=0.75u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMN22 delay2n delay2a vssa vssa sg13_lv_nmos w=0.5u l=0.75u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second half of the delay
XMP22 delay2n delay2a vddd vddd sg13_lv_pmos w=1u l=0.75u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMNNAND2a nand2stack early2n vssa vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ series NMOS doubled
XMNNAND2b late2 delay2n nand2stack vssa sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as above
XMPNAND2a late2 early2n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ parallel, same as the NMOS
XMPNAND2b late2 delay2n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as above

* drive phi2 and phi2b
XMN23 phi2buffer late2 vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fanout about six
XMP23 phi2buffer late2 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ twice the NMOS
XMN24 phi2 phi2buffer vssa vssa sg13_lv_nmos w=10u l=0.13u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ phase load about 1.5 pF
XMP24 phi2 phi2buffer vddd vddd sg13_lv_pmos w=20u l=0.13u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u $ twice the NMOS
XMN25 phi2bbuffer1 late2 vssa vssa sg13_lv_nmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u $ matched to the phase path
XMP25 phi2bbuffer1 late2 vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ twice the NMOS
XMN26 phi2bbuffer2 phi2bbuffer1 vssa vssa sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ fanout about four
XMP26 phi2bbuffer2 phi2bbuffer1 vddd vddd sg13_lv_pmos w=5u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u $ twice the NMOS
XMN27 phi2b phi2bbuffer2 vssa vssa sg13_lv_nmos w=10u l=0.13u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ complement load about 1.5 pF
XMP27 phi2b phi2bbuffer2 vddd vddd sg13_lv_pmos w=20u l=0.13u ng=10 as=6.8p ad=6.8p ps=46.8u pd=46.8u $ twice the NMOS

* drive the early phase 2
XMN28 phi2ebuffer1 early2n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ matched to the late path
XMP28 phi2ebuffer1 early2n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMN29 phi2ebuffer2 phi2ebuffer1 vssa vssa sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fanout about three
XMP29 phi2ebuffer2 phi2ebuffer1 vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u $ twice the NMOS
XMN2A phi2e phi2ebuffer2 vssa vssa sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u $ early phase load about 0.6 pF
XMP2A phi2e phi2ebuffer2 vddd vddd sg13_lv_pmos w=10u l=0.13u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ twice the NMOS
XMN2B phi2ebbuffer early2n vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fanout about five
XMP2B phi2ebbuffer early2n vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMN2C phi2eb phi2ebbuffer vssa vssa sg13_lv_nmos w=5u l=0.13u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u $ early phase load about 0.6 pF
XMP2C phi2eb phi2ebbuffer vddd vddd sg13_lv_pmos w=10u l=0.13u ng=5 as=3.4p ad=3.4p ps=23.4u pd=23.4u $ twice the NMOS

* feed phase 2 back to the other side
XMN2D feedback2n phi2 vssa vssa sg13_lv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets the non-overlap
XMP2D feedback2n phi2 vddd vddd sg13_lv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMN2E feedback2 feedback2n vssa vssa sg13_lv_nmos w=0.5u l=0.6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ second half of the gap
XMP2E feedback2 feedback2n vddd vddd sg13_lv_pmos w=1u l=0.6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS

* raise the strobe about 5 ns after phi1
* The summation forms w by charge sharing once phi1 is on, so the comparators wait for it.
XMNS1 strobe1 early1n vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum
XMPS1 strobe1 early1n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMNDL1 strobedelay1 strobe1 vssa vssa sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ long channel sets the delay
XMPDL1 strobedelay1 strobe1 vddd vddd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMNDL2 strobedelay2 strobedelay1 vssa vssa sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as above
XMPDL2 strobedelay2 strobedelay1 vddd vddd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XMNDL3 strobedelay3 strobedelay2 vssa vssa sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as above
XMPDL3 strobedelay3 strobedelay2 vddd vddd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XMNDL4 strobedelay4 strobedelay3 vssa vssa sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as above
XMPDL4 strobedelay4 strobedelay3 vddd vddd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above

* strobe high while phase 1 and its delayed copy are both high, so it still falls early
XMNSA strobe2 strobe1 strobestack vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ series NMOS doubled
XMNSB strobestack strobedelay4 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XMPSA strobe2 strobe1 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel, same as the NMOS
XMPSB strobe2 strobedelay4 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as above
XMNS3 strobe3 strobe2 vssa vssa sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum load on the gate
XMPS3 strobe3 strobe2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the NMOS
XMNS4 strobe4 strobe3 vssa vssa sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ fanout about four
XMPS4 strobe4 strobe3 vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the NMOS
XMNS5 strobe strobe4 vssa vssa sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u $ 15 comparators, about 0.3 pF
XMPS5 strobe strobe4 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4 as=2.72p ad=2.72p ps=18.7u pd=18.7u $ twice the NMOS
.ends
