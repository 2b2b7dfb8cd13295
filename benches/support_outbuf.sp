support_outbuf: output buffer into the 100 fF spine at 4 and 4.5 GHz
.include header.spice
.include cells.spice
.options method=trap

.param period=250p
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}

* a ring phase from 25 ps source edges through an isolation inverter and the taps' 8-fin clock driver
Vphase phase 0 pulse(0 {vdd} 0 25p 25p {period/2-25p} {period})
Niso_n tdc6 phase 0 0 nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso_p tdc6 phase vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nclk_n out_clk tdc6 0 0 nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nclk_p out_clk tdc6 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Xoutbuf vdd_buf 0 out_clk clk_out outbuf
Cspine clk_out 0 100f

Cw_tdc6 tdc6 0 {cwire}
Cw_out_clk out_clk 0 {cwire}

.control
set failed = 0
let vdd_value = 0
op
let vdd_value = v(vdd)
set vdd_value = $&vdd_value

foreach ghz 4 4.5
  let period_value = 1e-9/$ghz
  set period_value = $&period_value
  alterparam period = $period_value
  reset
  let t_stop = 12*$period_value
  let t_from = 8*$period_value
  set t_stop = $&t_stop
  set t_from = $&t_from
  tran 0.5p $t_stop 0 0.5p

  * the last four cycles, after the chain has settled
  let low = 0.2*$vdd_value
  let half = 0.5*$vdd_value
  let high = 0.8*$vdd_value
  meas tran rise trig v(clk_out) val=$&low rise=9 targ v(clk_out) val=$&high rise=9
  meas tran fall trig v(clk_out) val=$&high fall=9 targ v(clk_out) val=$&low fall=9
  meas tran delay trig v(out_clk) val=$&half fall=9 targ v(clk_out) val=$&half fall=9
  meas tran high_time trig v(clk_out) val=$&half rise=9 targ v(clk_out) val=$&half fall=9
  meas tran peak max v(clk_out) from=$t_from to=$t_stop
  meas tran trough min v(clk_out) from=$t_from to=$t_stop
  meas tran supply avg i(vbuf) from=$t_from to=$t_stop

  let rise_ps = 1e12*rise
  let fall_ps = 1e12*fall
  let delay_ps = 1e12*delay
  let duty_pct = 100*high_time/$period_value
  let power_uw = -1e6*supply*$vdd_value
  let t_end = time[length(time)-1]
  echo outbuf_rise_ps_$ghz = $&rise_ps
  echo outbuf_fall_ps_$ghz = $&fall_ps
  echo outbuf_delay_ps_$ghz = $&delay_ps
  echo outbuf_duty_pct_$ghz = $&duty_pct
  echo outbuf_high_v_$ghz = $&peak
  echo outbuf_low_v_$ghz = $&trough
  echo outbuf_power_uw_$ghz = $&power_uw

  * every cycle must reach within 10% of each rail
  if t_end < $t_stop*0.999 | peak < 0.9*$vdd_value | trough > 0.1*$vdd_value
    echo output buffer did not swing rail to rail at $ghz GHz
    set failed = 1
  end
end

if $failed > 0
  quit 1
end
.endc
.end
