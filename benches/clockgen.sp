* clock generator edges and time steps

.param period=50n

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vssa vssa 0 0
Vmid midsource 0 0.55
Rmid midsource mid 10

* clock through 50 ohm with 200 ps edges
Vclk clocksource 0 PULSE(0 {vddd} 5n 0.2n 0.2n {period/2-0.2n} {period})
Rclk clocksource clk 50

Xclock clk phi1 phi1b phi2 phi2b phi1e phi2e strobe strobeb vddd vssa clockgen

* phase loads, wiring and switch gates
* Each phase carries a sample of real switch gates, with the rest of its load as wiring.
XCLphi1 phi1 vssa cparasitic c=1.4p
XGphi1 mid phi1 mid vssa sg13_lv_nmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=87u pd=87u
XCLphi1b phi1b vssa cparasitic c=1.4p
XGphi1b mid phi1b mid vdda sg13_lv_pmos w=40u l=0.13u ng=8 as=13.6p ad=13.6p ps=87u pd=87u
XCLphi2 phi2 vssa cparasitic c=0.93p
XGphi2 mid phi2 mid vssa sg13_lv_nmos w=30u l=0.13u ng=6 as=10.2p ad=10.2p ps=65u pd=65u
XCLphi2b phi2b vssa cparasitic c=0.93p
XGphi2b mid phi2b mid vdda sg13_lv_pmos w=30u l=0.13u ng=6 as=10.2p ad=10.2p ps=65u pd=65u
XCLphi1e phi1e vssa cparasitic c=0.55p
XGphi1e mid phi1e mid vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=44u pd=44u
XCLphi2e phi2e vssa cparasitic c=0.55p
XGphi2e mid phi2e mid vssa sg13_lv_nmos w=20u l=0.13u ng=4 as=6.8p ad=6.8p ps=44u pd=44u

* 15 comparator tails and resets on strobeb
XCLstrobeb strobeb vssa cparasitic c=0.1p
XGstrobeb tails strobeb vddd vddd sg13_lv_pmos w=150u l=0.13u ng=30 as=51p ad=51p ps=310u pd=310u
XGreset resets strobeb vssa vssa sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u m=60
Rtails tails vssa 2k
Rresets resets vddd 20k
XCLstrobe strobe vssa cparasitic c=0.05p

.control
save clk phi1 phi1b phi2 phi2b phi1e phi2e strobe strobeb vddd
tran 50p 260n

* thresholds
meas tran supply find v(vddd) at=1n
let low = 0.1*supply
let half = 0.5*supply
let high = 0.9*supply

* edges of the fourth cycle, rising clock at 155 ns
let start = 150n
meas tran clock_rise when v(clk)=half rise=1 from=start
meas tran clock_fall when v(clk)=half fall=1 from=start

* phases apart at the middle of each edge
meas tran phi2e_off_gap when v(phi2e)=half fall=1 from=start
meas tran phi2_off_gap when v(phi2)=half fall=1 from=start
meas tran phi2b_off_gap when v(phi2b)=half rise=1 from=start
meas tran phi1e_on_gap when v(phi1e)=half rise=1 from=start
meas tran phi1_on_gap when v(phi1)=half rise=1 from=start
meas tran phi1b_on_gap when v(phi1b)=half fall=1 from=start
let last_off = max(max(phi2e_off_gap, phi2_off_gap), phi2b_off_gap)
let first_on = min(min(phi1e_on_gap, phi1_on_gap), phi1b_on_gap)
let gap_rising_ns = 1e9*(first_on - last_off)
meas tran phi1e_off_gap when v(phi1e)=half fall=1 from=clock_fall
meas tran phi1_off_gap when v(phi1)=half fall=1 from=clock_fall
meas tran phi1b_off_gap when v(phi1b)=half rise=1 from=clock_fall
meas tran phi2e_on_gap when v(phi2e)=half rise=1 from=clock_fall
meas tran phi2_on_gap when v(phi2)=half rise=1 from=clock_fall
meas tran phi2b_on_gap when v(phi2b)=half fall=1 from=clock_fall
let last_off = max(max(phi1e_off_gap, phi1_off_gap), phi1b_off_gap)
let first_on = min(min(phi2e_on_gap, phi2_on_gap), phi2b_on_gap)
let gap_falling_ns = 1e9*(first_on - last_off)
print gap_rising_ns gap_falling_ns

* phases apart at 10% and 90% of the swing
meas tran phi2e_off_clear when v(phi2e)=low fall=1 from=start
meas tran phi2_off_clear when v(phi2)=low fall=1 from=start
meas tran phi2b_off_clear when v(phi2b)=high rise=1 from=start
meas tran phi1e_on_clear when v(phi1e)=low rise=1 from=start
meas tran phi1_on_clear when v(phi1)=low rise=1 from=start
meas tran phi1b_on_clear when v(phi1b)=high fall=1 from=start
let last_off = max(max(phi2e_off_clear, phi2_off_clear), phi2b_off_clear)
let first_on = min(min(phi1e_on_clear, phi1_on_clear), phi1b_on_clear)
let clear_rising_ns = 1e9*(first_on - last_off)
meas tran phi1e_off_clear when v(phi1e)=low fall=1 from=clock_fall
meas tran phi1_off_clear when v(phi1)=low fall=1 from=clock_fall
meas tran phi1b_off_clear when v(phi1b)=high rise=1 from=clock_fall
meas tran phi2e_on_clear when v(phi2e)=low rise=1 from=clock_fall
meas tran phi2_on_clear when v(phi2)=low rise=1 from=clock_fall
meas tran phi2b_on_clear when v(phi2b)=high fall=1 from=clock_fall
let last_off = max(max(phi1e_off_clear, phi1_off_clear), phi1b_off_clear)
let first_on = min(min(phi2e_on_clear, phi2_on_clear), phi2b_on_clear)
let clear_falling_ns = 1e9*(first_on - last_off)
print clear_rising_ns clear_falling_ns

* early phase falls ahead of its late phase
meas tran phi1e_fall when v(phi1e)=half fall=1 from=clock_fall
meas tran phi1_fall when v(phi1)=half fall=1 from=clock_fall
meas tran phi2e_fall when v(phi2e)=half fall=1 from=start
meas tran phi2_fall when v(phi2)=half fall=1 from=start
let early_phi1_ns = 1e9*(phi1_fall - phi1e_fall)
let early_phi2_ns = 1e9*(phi2_fall - phi2e_fall)
print early_phi1_ns early_phi2_ns

* early phase at 10% before its late phase leaves 90%
meas tran phi1e_down when v(phi1e)=low fall=1 from=clock_fall
meas tran phi1_leaves when v(phi1)=high fall=1 from=clock_fall
meas tran phi2e_down when v(phi2e)=low fall=1 from=start
meas tran phi2_leaves when v(phi2)=high fall=1 from=start
let early_clear_phi1_ns = 1e9*(phi1_leaves - phi1e_down)
let early_clear_phi2_ns = 1e9*(phi2_leaves - phi2e_down)
print early_clear_phi1_ns early_clear_phi2_ns

* strobe after phi1 and after the clock edge, and its fall before phi1 ends
meas tran phi1_rise when v(phi1)=half rise=1 from=start
meas tran strobe_rise when v(strobe)=half rise=1 from=start
meas tran strobe_fall when v(strobe)=half fall=1 from=start
meas tran strobeb_fall when v(strobeb)=half fall=1 from=start
meas tran strobeb_rise when v(strobeb)=half rise=1 from=start
let strobe_delay_ns = 1e9*(strobe_rise - phi1_rise)
let strobe_after_clock_ns = 1e9*(max(strobe_rise, strobeb_fall) - clock_rise)
let strobe_lead_ns = 1e9*(phi1_fall - max(strobe_fall, strobeb_rise))
print strobe_delay_ns strobe_after_clock_ns strobe_lead_ns

* rise and fall times, 10% to 90%
meas tran rise_phi1 trig v(phi1) val=low rise=1 from=start targ v(phi1) val=high rise=1 from=start
meas tran fall_phi1 trig v(phi1) val=high fall=1 from=start targ v(phi1) val=low fall=1 from=start
meas tran rise_phi1b trig v(phi1b) val=low rise=1 from=start targ v(phi1b) val=high rise=1 from=start
meas tran fall_phi1b trig v(phi1b) val=high fall=1 from=start targ v(phi1b) val=low fall=1 from=start
meas tran rise_phi2 trig v(phi2) val=low rise=1 from=start targ v(phi2) val=high rise=1 from=start
meas tran fall_phi2 trig v(phi2) val=high fall=1 from=start targ v(phi2) val=low fall=1 from=start
meas tran rise_phi2b trig v(phi2b) val=low rise=1 from=start targ v(phi2b) val=high rise=1 from=start
meas tran fall_phi2b trig v(phi2b) val=high fall=1 from=start targ v(phi2b) val=low fall=1 from=start
meas tran rise_phi1e trig v(phi1e) val=low rise=1 from=start targ v(phi1e) val=high rise=1 from=start
meas tran fall_phi1e trig v(phi1e) val=high fall=1 from=start targ v(phi1e) val=low fall=1 from=start
meas tran rise_phi2e trig v(phi2e) val=low rise=1 from=start targ v(phi2e) val=high rise=1 from=start
meas tran fall_phi2e trig v(phi2e) val=high fall=1 from=start targ v(phi2e) val=low fall=1 from=start
meas tran rise_strobe trig v(strobe) val=low rise=1 from=start targ v(strobe) val=high rise=1 from=start
meas tran fall_strobe trig v(strobe) val=high fall=1 from=start targ v(strobe) val=low fall=1 from=start
meas tran rise_strobeb trig v(strobeb) val=low rise=1 from=start targ v(strobeb) val=high rise=1 from=start
meas tran fall_strobeb trig v(strobeb) val=high fall=1 from=start targ v(strobeb) val=low fall=1 from=start
let rise_phi1_ns = 1e9*rise_phi1
let fall_phi1_ns = 1e9*fall_phi1
print rise_phi1_ns fall_phi1_ns
let rise_phi1b_ns = 1e9*rise_phi1b
let fall_phi1b_ns = 1e9*fall_phi1b
print rise_phi1b_ns fall_phi1b_ns
let rise_phi2_ns = 1e9*rise_phi2
let fall_phi2_ns = 1e9*fall_phi2
print rise_phi2_ns fall_phi2_ns
let rise_phi2b_ns = 1e9*rise_phi2b
let fall_phi2b_ns = 1e9*fall_phi2b
print rise_phi2b_ns fall_phi2b_ns
let rise_phi1e_ns = 1e9*rise_phi1e
let fall_phi1e_ns = 1e9*fall_phi1e
print rise_phi1e_ns fall_phi1e_ns
let rise_phi2e_ns = 1e9*rise_phi2e
let fall_phi2e_ns = 1e9*fall_phi2e
print rise_phi2e_ns fall_phi2e_ns
let rise_strobe_ns = 1e9*rise_strobe
let fall_strobe_ns = 1e9*fall_strobe
print rise_strobe_ns fall_strobe_ns
let rise_strobeb_ns = 1e9*rise_strobeb
let fall_strobeb_ns = 1e9*fall_strobeb
print rise_strobeb_ns fall_strobeb_ns

* count accepted time steps over four cycles with the whole-circuit run's settings
reset
option reltol=1e-3
tran 0.1n 260n 0 1n
let counted = (time ge 55n) * (time lt 255n)
let timepoints_per_cycle = mean(counted)*length(counted)/4
print timepoints_per_cycle
.endc
.end
