support_comp: window comparator thresholds, kickback onto vctrl and power
.include header.spice
.include cells.spice
.options method=gear

.param ratio_lo=0.25 ratio_hi=0.75 rearm_level=0 trip_level=0 trip_step=0
.param period=2n span=0.03 settle=20n slope=0.5e6
.param ramp_time={2*span*vdd/slope}
.param start_lo={(ratio_lo-span)*vdd} stop_lo={(ratio_lo+span)*vdd}
.param start_hi={(ratio_hi-span)*vdd} stop_hi={(ratio_hi+span)*vdd}
.param t1={settle} t2={settle+ramp_time} t3={2*settle+ramp_time} t4={2*settle+2*ramp_time}

Vdd vdd 0 {vdd}
X1 vdd 0 vctrl clk_cmp rearm trip_low above below window_comp

* clock and rearm from kit inverters, 100 ps source edges
Vclk clk_source 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Nclk_drive1_n clk_mid clk_source 0 0 nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nclk_drive1_p clk_mid clk_source vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nclk_drive2_n clk_cmp clk_mid 0 0 nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nclk_drive2_p clk_cmp clk_mid vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Vtrip_low trip_low_base 0 {trip_level}
* a step of trip_low just after the clock edges at 42 and 82 ns, for the settling run
Vtrip_step trip_low_source trip_low_base pulse(0 {trip_step} 42.1n 50p 50p 39.95n 1)
Rtrip_low trip_low_source trip_low 1k
Cw_trip_low trip_low 0 {cwire}
Vrearm rearm_source 0 {rearm_level}
Nrearm_drive1_n rearm_mid rearm_source 0 0 nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrearm_drive1_p rearm_mid rearm_source vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrearm_drive2_n rearm rearm_mid 0 0 nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrearm_drive2_p rearm rearm_mid vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cw_clk_mid clk_mid 0 {cwire}
Cw_rearm_mid rearm_mid 0 {cwire}

* vctrl ramp through 1 kohm into the loop filter, or held at mid-rail through 100 Mohm
.param ramp_resistance=1k
Vramp ramp 0 pwl(0 {start_lo} {t1} {start_lo} {t2} {stop_lo} {t2+100p} {start_hi} {t3} {start_hi} {t4} {stop_hi})
Rramp ramp vctrl {ramp_resistance}
X2 vdd 0 filter zero loop_filter
Vmeas filter vctrl 0

* the operating point balances the hold latches at mid-rail, and the solver stalls when the first clock edge tips them, so they start in a defined state
.ic v(x1.q_hi)=0 v(x1.q_b_hi)={vdd} v(x1.q_lo)=0 v(x1.q_b_lo)={vdd}

* port wire loads
Cw_vctrl vctrl 0 {cwire}
Cw_clk_cmp clk_cmp 0 {cwire}
Cw_rearm rearm 0 {cwire}
Cw_above above 0 {cwire}
Cw_below below 0 {cwire}

* logic input loads
Nload_above_n above_b above 0 0 nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nload_above_p above_b above vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nload_below_n below_b below 0 0 nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nload_below_p below_b below vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

.control
set failed = 0
let vdd_value = 0
op
let vdd_value = v(vdd)
set vdd_value = $&vdd_value

* thresholds, the last state with the upper comparator on the 30% tap
foreach state 0 1 2
  if $state = 0
    alterparam ratio_lo = 0.25
    alterparam ratio_hi = 0.75
    alterparam rearm_level = 0
    alterparam trip_level = 0
  end
  if $state = 1
    alterparam ratio_lo = 0.30
    alterparam ratio_hi = 0.70
    alterparam rearm_level = $vdd_value
    alterparam trip_level = 0
  end
  if $state = 2
    alterparam ratio_lo = 0.25
    alterparam ratio_hi = 0.30
    alterparam rearm_level = 0
    alterparam trip_level = $vdd_value
  end
  reset

  * keep gear and a 1 ps step: trap, or a 10 ps step, stalls the solver at random latch edges, and the
  * 16-fin input pairs need 1 ps at ff
  tran 1p 220n 0 1p
  let half = $vdd_value/2
  let vth_lo = -1
  let vth_hi = -1
  meas tran t_lo when v(below)=half fall=1 td=10n
  meas tran vth_lo find v(vctrl) at=t_lo
  meas tran t_hi when v(above)=half rise=1 td=10n
  meas tran vth_hi find v(vctrl) at=t_hi
  meas tran above_early max v(above) from=10n to=100n
  meas tran below_late max v(below) from=130n to=220n
  let t_end = time[length(time)-1]
  if t_end < 219n | vth_lo < 0 | vth_hi < 0 | above_early > half | below_late > half
    echo window comparator did not switch once in rearm state $state
    set failed = 1
  end

  * the decision was made up to one clock earlier, on a 1 mV lower vctrl
  let vth_lo = vth_lo - 0.5m
  let vth_hi = vth_hi - 0.5m
  if $state = 0
    let error_lo = 1000*(vth_lo - 0.25*$vdd_value)
    let error_hi = 1000*(vth_hi - 0.75*$vdd_value)
    echo threshold_25_v = $&vth_lo
    echo threshold_75_v = $&vth_hi
    echo threshold_25_error_mv = $&error_lo
    echo threshold_75_error_mv = $&error_hi
  end
  if $state = 1
    let error_lo = 1000*(vth_lo - 0.30*$vdd_value)
    let error_hi = 1000*(vth_hi - 0.70*$vdd_value)
    echo threshold_30_v = $&vth_lo
    echo threshold_70_v = $&vth_hi
    echo threshold_30_error_mv = $&error_lo
    echo threshold_70_error_mv = $&error_hi
  end
  if $state = 2
    let error_hi = 1000*(vth_hi - 0.30*$vdd_value)
    echo threshold_30_above_v = $&vth_hi
    echo threshold_30_above_error_mv = $&error_hi
  end
end

* kickback with vctrl held by the loop filter at mid-rail
alterparam ramp_resistance = 100meg
alterparam span = 1e-6
alterparam ratio_lo = 0.5
alterparam ratio_hi = 0.5
alterparam rearm_level = 0
alterparam trip_level = 0
alterparam period = 64n
reset
tran 2p 160n 0 2p
meas tran leak avg i(vmeas) from=80n to=96n
meas tran q_rise integ i(vmeas) from=96n to=126n
meas tran q_fall integ i(vmeas) from=128n to=158n
meas tran ripple pp v(vctrl) from=96n to=160n
meas tran supply avg i(vdd) from=96n to=160n
let kick_rise_fc = 1e15*(q_rise - leak*30n)
let kick_fall_fc = 1e15*(q_fall - leak*30n)
let leak_pa = 1e12*leak
let ripple_uv = 1e6*ripple
let power_uw = -1e6*supply*$vdd_value
let t_end = time[length(time)-1]
if t_end < 159n
  echo kickback run stopped early
  set failed = 1
end
echo kickback_rise_fc = $&kick_rise_fc
echo kickback_fall_fc = $&kick_fall_fc
echo input_leakage_pa = $&leak_pa
echo vctrl_ripple_uv = $&ripple_uv
echo power_uw = $&power_uw

* trip select settling with vctrl held at mid-rail, at the reference period: each reference is read just before
* the next three clock edges after trip_low rises and falls, against its value nine cycles on
alterparam period = 4n
alterparam trip_step = $vdd_value
reset
tran 2p 120n 0 2p
let t_end = time[length(time)-1]
if t_end < 119n
  echo trip settling run stopped early
  set failed = 1
end
meas tran hi_rise_0 find v(x1.ref_hi) at=77.98n
meas tran hi_rise_1 find v(x1.ref_hi) at=45.98n
meas tran hi_rise_2 find v(x1.ref_hi) at=49.98n
meas tran hi_rise_3 find v(x1.ref_hi) at=53.98n
meas tran hi_fall_0 find v(x1.ref_hi) at=117.98n
meas tran hi_fall_1 find v(x1.ref_hi) at=85.98n
meas tran hi_fall_2 find v(x1.ref_hi) at=89.98n
meas tran hi_fall_3 find v(x1.ref_hi) at=93.98n
meas tran lo_rise_0 find v(x1.ref_lo) at=77.98n
meas tran lo_rise_1 find v(x1.ref_lo) at=45.98n
meas tran lo_fall_0 find v(x1.ref_lo) at=117.98n
meas tran lo_fall_1 find v(x1.ref_lo) at=85.98n
let trip_rise_1_mv = 1000*(hi_rise_1 - hi_rise_0)
let trip_rise_2_mv = 1000*(hi_rise_2 - hi_rise_0)
let trip_rise_3_mv = 1000*(hi_rise_3 - hi_rise_0)
let trip_fall_1_mv = 1000*(hi_fall_1 - hi_fall_0)
let trip_fall_2_mv = 1000*(hi_fall_2 - hi_fall_0)
let trip_fall_3_mv = 1000*(hi_fall_3 - hi_fall_0)
let lower_rise_1_mv = 1000*(lo_rise_1 - lo_rise_0)
let lower_fall_1_mv = 1000*(lo_fall_1 - lo_fall_0)
echo trip_reference_high_v = $&hi_fall_0
echo trip_reference_low_v = $&hi_rise_0
echo trip_rise_1_mv = $&trip_rise_1_mv
echo trip_rise_2_mv = $&trip_rise_2_mv
echo trip_rise_3_mv = $&trip_rise_3_mv
echo trip_fall_1_mv = $&trip_fall_1_mv
echo trip_fall_2_mv = $&trip_fall_2_mv
echo trip_fall_3_mv = $&trip_fall_3_mv
echo lower_reference_rise_1_mv = $&lower_rise_1_mv
echo lower_reference_fall_1_mv = $&lower_fall_1_mv

if $failed > 0
  quit 1
end
.endc
.end
