* DAC units as an extraction writes them
* Wiring capacitance sits between the unit's own nets, devices come in no particular order, and
* names, case and terminal order differ from the schematic.

.subckt dac_unit_cell top bottom
XCELL top bottom cap_cmim w=8.625u l=8.625u
.ends dac_unit_cell

.subckt stray topp bottom5p
XSTRAY topp bottom5p cap_cmim w=8.625u l=8.625u
.ends stray

.SUBCKT DAC SUMP SUMN VREFP VREFN VCM VCMI PHI1 PHI1B PHI2 PHI2B PHI1E PHI2E
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17
+ UPB0 UPB1 UPB2 UPB3 UPB4 UPB5 UPB6 UPB7 UPB8 UPB9 UPB10 UPB11 UPB12 UPB13 UPB14 UPB15 UPB16 UPB17
+ DNB0 DNB1 DNB2 DNB3 DNB4 DNB5 DNB6 DNB7 DNB8 DNB9 DNB10 DNB11 DNB12 DNB13 DNB14 DNB15 DNB16 DNB17
+ VDDA VSSA
C$1 TOPP BOTTOM5P 1.37f
C$2 bottom5n topn c=0.92f
C$3 topp bottom15p 1.2f
X$40 BOTTOM5N VSSA cparasitic c=5f
X$41 bottom15p topp cap_cmim w=8.625u l=8.625u
X$42 BOTTOM5P
+ TOPP CAP_CMIM w = 8.625u
+ l = 8.625u $ unit 5, positive half
X$43 bottom5p upb5 railp vdda sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
X$44 bottom4p topp cap_cmim w=8.625u l=8.625u
X$45 topp bottom4p_5 cap_cmim w=8.625u l=8.625u
XU5 topn bottom5m dac_unit_cell
* X$46 topn bottom5n cap_cmim w=8.625u l=8.625u
C$4 topn bottom5n cap_cmim w=8.625u l=8.625u m=2 ; unit 5, negative half, drawn as two plates
X$47 topn bottom4n cap_cmim w=8.625u l=8.625u
.ENDS DAC
