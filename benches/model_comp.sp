model_comp: window comparator thresholds with and without rearm, and the upper comparator's 30% tap
.include $header
.include $netlist
.options method=gear

.param level=0.25 rearm_level=0 trip_level=0 span=15m slope=1e6
.param start={level*vdd-span} stop={level*vdd+span}

Vdd vdd 0 {vdd}
$comparator
Xfilter vdd 0 vctrl zero loop_filter

* clock and rearm from kit inverters, 50 ps source edges
Vclk clk_source 0 pulse(0 {vdd} 0.5n 50p 50p 450p 1n)
Nclk_drive1_n clk_mid clk_source 0 0 nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nclk_drive1_p clk_mid clk_source vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nclk_drive2_n clk_cmp clk_mid 0 0 nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nclk_drive2_p clk_cmp clk_mid vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Vtrip_low trip_low_source 0 {trip_level}
Rtrip_low trip_low_source trip_low 1k
Cw_trip_low trip_low 0 {cwire}
Vrearm rearm_source 0 {rearm_level}
Nrearm_drive1_n rearm_mid rearm_source 0 0 nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrearm_drive1_p rearm_mid rearm_source vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrearm_drive2_n rearm rearm_mid 0 0 nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrearm_drive2_p rearm rearm_mid vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* vctrl ramp through 100 ohm into the loop filter
Vramp ramp 0 pwl(0 {start} {2*span/slope} {stop})
Rramp ramp vctrl 100

* logic input loads
Nload_above_n above_b above 0 0 nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nload_above_p above_b above vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nload_below_n below_b below 0 0 nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nload_below_p below_b below vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* wire loads
Cw_clk_mid clk_mid 0 {cwire}
Cw_rearm_mid rearm_mid 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_zero zero 0 {cwire}
Cw_clk_cmp clk_cmp 0 {cwire}
Cw_rearm rearm 0 {cwire}
Cw_above above 0 {cwire}
Cw_below below 0 {cwire}
Cw_above_b above_b 0 {cwire}
Cw_below_b below_b 0 {cwire}

* the hold latches balance at mid-rail in the operating point and stall the solver on the first clock edge
.ic v(xcomparator.q_hi)=0 v(xcomparator.q_b_hi)={vdd} v(xcomparator.q_lo)=0 v(xcomparator.q_b_lo)={vdd}

.control
$control
.endc
.end
