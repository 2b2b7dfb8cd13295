mismatch_comp: window comparator thresholds over a wide ramp, for mismatch seeds
.include header.spice
.include cells.spice
.options method=gear

* 4 mV a decision over 10% of supply either side of each tap, so an offset of up to 70 mV still switches
.param period=1n span=0.1 settle=5n slope=4e6
.param ratio_lo=0.25 ratio_hi=0.75 rearm_level=0
.param ramp_time={2*span*vdd/slope}
.param start_lo={(ratio_lo-span)*vdd} stop_lo={(ratio_lo+span)*vdd}
.param start_hi={(ratio_hi-span)*vdd} stop_hi={(ratio_hi+span)*vdd}
.param t1={settle} t2={settle+ramp_time} t3={2*settle+ramp_time} t4={2*settle+2*ramp_time}

Vdd vdd 0 {vdd}
X1 vdd 0 vctrl clk_cmp rearm above below window_comp

* clock and rearm from kit inverters, 50 ps source edges
Vclk clk_source 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
Nclk_drive1_n clk_mid clk_source 0 0 nmos_rvt l=20n nfin=2
Nclk_drive1_p clk_mid clk_source vdd vdd pmos_rvt l=20n nfin=2
Nclk_drive2_n clk_cmp clk_mid 0 0 nmos_rvt l=20n nfin=2
Nclk_drive2_p clk_cmp clk_mid vdd vdd pmos_rvt l=20n nfin=2
Vrearm rearm_source 0 {rearm_level}
Nrearm_drive1_n rearm_mid rearm_source 0 0 nmos_rvt l=20n nfin=1
Nrearm_drive1_p rearm_mid rearm_source vdd vdd pmos_rvt l=20n nfin=1
Nrearm_drive2_n rearm rearm_mid 0 0 nmos_rvt l=20n nfin=1
Nrearm_drive2_p rearm rearm_mid vdd vdd pmos_rvt l=20n nfin=1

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

Nload_above_n above_b above 0 0 nmos_rvt l=20n nfin=1
Nload_above_p above_b above vdd vdd pmos_rvt l=20n nfin=1
Nload_below_n below_b below 0 0 nmos_rvt l=20n nfin=1
Nload_below_p below_b below vdd vdd pmos_rvt l=20n nfin=1
Cw_above_b above_b 0 {cwire}
Cw_below_b below_b 0 {cwire}

.control
set failed = 0
op
let vdd_value = v(vdd)
set vdd_value = $&vdd_value

foreach state 0 1
  if $state = 0
    alterparam ratio_lo = 0.25
    alterparam ratio_hi = 0.75
    alterparam rearm_level = 0
  else
    alterparam ratio_lo = 0.30
    alterparam ratio_hi = 0.70
    alterparam rearm_level = $vdd_value
  end
  reset

  * gear and a 2 ps step, as in the comparator bench, because the solver stalls at latch edges otherwise
  let t_stop = 12n + 0.4*$vdd_value/4e6
  set t_stop = $&t_stop
  tran 2p $t_stop 0 2p
  let ramp = 0.2*$vdd_value/4e6
  let t2 = 5n + ramp
  let t3 = 10n + ramp
  let t4 = 10n + 2*ramp
  let half = $vdd_value/2
  let vth_lo = -1
  let vth_hi = -1
  meas tran t_lo when v(below)=half fall=1 td=4n
  meas tran vth_lo find v(x1.sense) at=t_lo
  meas tran t_hi when v(above)=half rise=1 td=$&t3
  meas tran vth_hi find v(x1.sense) at=t_hi
  meas tran above_early max v(above) from=4n to=$&t2
  meas tran below_late max v(below) from=$&t3 to=$&t4
  let t_end = time[length(time)-1]
  if t_end < t4 | vth_lo < 0 | vth_hi < 0 | t_lo > t2 | above_early > half | below_late > half
    echo window comparator did not switch once on each ramp in rearm state $state
    set failed = 1
  end

  * the decision was made up to one clock earlier, half a 4 mV step lower on average
  let vth_lo = vth_lo - 2m
  let vth_hi = vth_hi - 2m
  if $state = 0
    echo threshold_25_v = $&vth_lo
    echo threshold_75_v = $&vth_hi
  else
    echo threshold_30_v = $&vth_lo
    echo threshold_70_v = $&vth_hi
  end
end

if $failed > 0
  quit 1
end
.endc
.end
