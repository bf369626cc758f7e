Summation branch weights and residue at the strobe

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0

* references behind 10 ohm, decoupled as on chip
Vrefpsource vrefpsource 0 0.9
Rrefp vrefpsource vrefp 10
XCREFP vrefp vssa cap_cmim w=80u l=80u
Vrefnsource vrefnsource 0 0.2
Rrefn vrefnsource vrefn 10
XCREFN vrefn vssa cap_cmim w=80u l=80u
Vcmsource vcmsource 0 0.55
Rcm vcmsource vcm 10
XCCM vcm vssa cap_cmim w=80u l=80u

* phases at 20 MHz with 200 ps edges, strobe time 9.5 ns after phi1
Vphi1 phi1 0 PULSE(0 {vddd} 0.5n 0.2n 0.2n 23.8n 50n)
Vphi1b phi1b 0 PULSE({vddd} 0 0.5n 0.2n 0.2n 23.8n 50n)
Vphi2 phi2 0 PULSE(0 {vddd} 26n 0.2n 0.2n 23.4n 50n)
Vphi2b phi2b 0 PULSE({vddd} 0 26n 0.2n 0.2n 23.4n 50n)
Vphi2e phi2e 0 PULSE(0 {vddd} 26n 0.2n 0.2n 23n 50n)

* one branch at a time steps by 0.2 V differential at the start of a tracking phase, with an
* idle cycle after each step for its residue: u in cycle 1, I1 in 3, I2 in 5, R in 7
Vstepu stepu 0 PWL(0 0 75n 0 75.2n 0.1 125n 0.1 125.2n 0)
Vstep1 step1 0 PWL(0 0 175n 0 175.2n 0.1 225n 0.1 225.2n 0)
Vstep2 step2 0 PWL(0 0 275n 0 275.2n 0.1 325n 0.1 325.2n 0)
Vstepr stepr 0 PWL(0 0 375n 0 375.2n 0.1 425n 0.1 425.2n 0)

* input from 1 kohm a side
Eup usp vcm stepu 0 1
Eun usn vcm stepu 0 -1
Rup usp up 1k
Run usn un 1k

* loop filter outputs through an OTA's output resistance, with the integrators' output caps
Ei1p i1sp vcm step1 0 1
Ei1n i1sn vcm step1 0 -1
Ei2p i2sp vcm step2 0 1
Ei2n i2sn vcm step2 0 -1
Erp rsp vcm stepr 0 1
Ern rsn vcm stepr 0 -1
Ri1p i1sp i1p 100
Ri1n i1sn i1n 100
Ri2p i2sp i2p 100
Ri2n i2sn i2n 100
Rrp rsp rp 100
Rrn rsn rn 100
XCI1P i1p vssa cap_cmim w=25u l=25u
XCI1N i1n vssa cap_cmim w=25u l=25u
XCI2P i2p vssa cap_cmim w=25u l=25u
XCI2N i2n vssa cap_cmim w=25u l=25u
XCRP rp vssa cap_cmim w=25u l=25u
XCRN rn vssa cap_cmim w=25u l=25u

* reset level from the flash's ladder, 6 units under tap 0
Vresetsource resetsource 0 0.235
Rreset resetsource wreset 0.5k
XCRESET wreset vssa cap_cmim w=36.5u l=36.5u

* summation with the flash's gate load and the top level's wiring
XSUM up un i1p i1n i2p i2n rp rn wp wn wreset vrefp vrefn phi1 phi1b phi2 phi2b phi2e vdda vssa summer
XCWP wp vssa cparasitic c=170f
XCWN wn vssa cparasitic c=170f

.control
save wp wn i1sp i1p i2sp i2p rsp rp vrefpsource vrefp vrefnsource vrefn
tran 1n 510n

* w at the strobe time of each cycle
let wdiff = v(wp) - v(wn)
meas tran idle find wdiff at=59.5n
meas tran wu find wdiff at=109.5n
meas tran ru find wdiff at=159.5n
meas tran w1 find wdiff at=209.5n
meas tran r1 find wdiff at=259.5n
meas tran w2 find wdiff at=309.5n
meas tran r2 find wdiff at=359.5n
meas tran wr find wdiff at=409.5n
meas tran rr find wdiff at=459.5n
let gain = (wu - idle) / 0.2
let c1 = (w1 - idle) / (wu - idle)
let c2 = (w2 - idle) / (wu - idle)
let c3 = (wr - idle) / (wu - idle)
let residue_u = (ru - idle) / (wu - idle)
let residue_c1 = (r1 - idle) / (w1 - idle)
let residue_c2 = (r2 - idle) / (w2 - idle)
let residue_c3 = (rr - idle) / (wr - idle)
print gain c1 c2 c3 residue_u residue_c1 residue_c2 residue_c3

* charge each reference delivers in an idle cycle, and each OTA output in its phi2
let irefp = (v(vrefpsource) - v(vrefp)) / 10
let irefn = (v(vrefnsource) - v(vrefn)) / 10
let ii1 = (v(i1sp) - v(i1p)) / 100
let ii2 = (v(i2sp) - v(i2p)) / 100
let ir = (v(rsp) - v(rp)) / 100
meas tran vrefp_charge integ irefp from=450.5n to=500.5n
meas tran vrefn_charge integ irefn from=450.5n to=500.5n
meas tran i1_charge integ ii1 from=475.5n to=500.5n
meas tran i2_charge integ ii2 from=475.5n to=500.5n
meas tran r_charge integ ir from=475.5n to=500.5n
let vrefp_pc = 1e12 * vrefp_charge
let vrefn_pc = 1e12 * vrefn_charge
let ota1_pc = 1e12 * i1_charge
let ota2_integrator_pc = 1e12 * i2_charge
let ota2_resonator_pc = 1e12 * r_charge
print vrefp_pc vrefn_pc ota1_pc ota2_integrator_pc ota2_resonator_pc
.endc
.end
