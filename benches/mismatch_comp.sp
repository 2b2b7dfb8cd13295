mismatch_comp: window comparator thresholds over a ramp about each, for mismatch seeds
.include header.spice
.include cells.spice
.options method=gear

* the comparator's input lags the source by about six clock decisions over a ramp, so each ramp runs that much
* further up than down
.param period=1n settle=5n slope=@slope@
.param low_below=@low_below@ low_above=@low_above@ high_below=@high_below@ high_above=@high_above@
.param centre_lo=0.175 centre_hi=0.525 rearm_level=0 trip_level=0
.param ramp_lo={(low_below+low_above)/slope} ramp_hi={(high_below+high_above)/slope}
.param start_lo={centre_lo-low_below} stop_lo={centre_lo+low_above}
.param start_hi={centre_hi-high_below} stop_hi={centre_hi+high_above}
.param t1={settle} t2={settle+ramp_lo} t3={2*settle+ramp_lo} t4={2*settle+ramp_lo+ramp_hi}

Vdd vdd 0 {vdd}
X1 vdd 0 vctrl clk_cmp rearm trip_low above below window_comp

* clock and rearm from kit inverters, 50 ps source edges
Vclk clk_source 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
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

* vctrl ramp through 1 kohm into the loop filter, read at the comparator's own input so the isolation lag drops out
Vramp ramp 0 pwl(0 {start_lo} {t1} {start_lo} {t2} {stop_lo} {t2+100p} {start_hi} {t3} {start_hi} {t4} {stop_hi})
Rramp ramp vctrl 1k
X2 vdd 0 vctrl zero loop_filter

.ic v(x1.q_hi)=0 v(x1.q_b_hi)={vdd} v(x1.q_lo)=0 v(x1.q_b_lo)={vdd}

Cw_clk_mid clk_mid 0 {cwire}
Cw_rearm_mid rearm_mid 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_zero zero 0 {cwire}
Cw_clk_cmp clk_cmp 0 {cwire}
Cw_rearm rearm 0 {cwire}
Cw_above above 0 {cwire}
Cw_below below 0 {cwire}

Nload_above_n above_b above 0 0 nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nload_above_p above_b above vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nload_below_n below_b below 0 0 nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nload_below_p below_b below vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cw_above_b above_b 0 {cwire}
Cw_below_b below_b 0 {cwire}

.control
op
let vdd_value = v(vdd)
set vdd_value = $&vdd_value
set wr_singlescale
set wr_vecnames

* ramp times in s, from the parameters above
let ramp_lo = (@low_below@+@low_above@)/@slope@
let ramp_hi = (@high_below@+@high_above@)/@slope@
let low_start = 5n
let low_stop = 5n + ramp_lo
let high_start = 10n + ramp_lo
let high_stop = 10n + ramp_lo + ramp_hi
echo low_ramp_start_s = $&low_start
echo low_ramp_stop_s = $&low_stop
echo high_ramp_start_s = $&high_start
echo high_ramp_stop_s = $&high_stop
let t_stop = high_stop + 2n
set t_stop = $&t_stop

@runs@
.endc
.end
