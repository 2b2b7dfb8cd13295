sspd_pulses: reference edge, track window and pump pulse
.include header.spice
.include cells.spice
* 1 Gohm on every node, for the operating point at ff and -40 C
.options method=trap rshunt=1e9

Vdd vdd 0 {vdd}
Xbias vdd 0 vbias bias

* reference through 50 ohm, one flop load on ref_clk
Vref ref_source 0 pulse(0 {vdd} 0.5n 100p 100p 1.9n 4n)
Rref ref_source ref_in 50
Xrefbuf vdd 0 ref_in ref_clk refbuf
Nflop_n flop_b ref_clk 0 0 nmos_rvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Nflop_p flop_b ref_clk vdd vdd pmos_rvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Xpulse vdd 0 ref_clk track track_b pump_pulse pulsegen

* loads: the sampler on static taps and the pump with vctrl and zero held
Vlow low_source 0 0
Ntap_p_n tap_p low_source 0 0 nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ntap_p_p tap_p low_source vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ntap_n_n tap_n vdd 0 0 nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ntap_n_p tap_n vdd vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Xsampler vdd 0 tap_p tap_n track track_b hold_p hold_n sampler
Rgain1 low_source gain1 1k
Rgain0 vdd gain0 1k
Rsteer_up low_source steer_up 1k
Rsteer_dn low_source steer_dn 1k
Rpreset low_source preset 1k
Rpump_en vdd pump_en 1k
Vvctrl vctrl 0 {vdd/2}
Vzero zero 0 {vdd/2}
Xpump vdd 0 hold_p hold_n pump_pulse pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero gm_pump

Cw_ref_clk ref_clk 0 {cwire}
Cw_track track 0 {cwire}
Cw_track_b track_b 0 {cwire}
Cw_pump_pulse pump_pulse 0 {cwire}
Cw_tap_p tap_p 0 {cwire}
Cw_tap_n tap_n 0 {cwire}
Cw_hold_p hold_p 0 {cwire}
Cw_hold_n hold_n 0 {cwire}
Cw_vbias vbias 0 {cwire}

* the holds float until the first track window
.ic v(hold_p)={vdd/2} v(hold_n)={vdd/2}

.control
set failed = 0
tran 1p 8.8n 0 1p
let low = 0.2*v(vdd)[0]
let half = 0.5*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* second reference edge, after the bias has settled
meas tran ref_rise trig v(ref_clk) val=$&low rise=2 targ v(ref_clk) val=$&high rise=2
meas tran ref_fall trig v(ref_clk) val=$&high fall=2 targ v(ref_clk) val=$&low fall=2
meas tran track_window trig v(track) val=$&half rise=2 targ v(track) val=$&half fall=2
meas tran track_fall trig v(track) val=$&high fall=2 targ v(track) val=$&low fall=2
meas tran pulse_width trig v(pump_pulse) val=$&half rise=2 targ v(pump_pulse) val=$&half fall=2
meas tran pump_delay trig v(track) val=$&half fall=2 targ v(pump_pulse) val=$&half rise=2
meas tran enable_width trig v(xpump.enable) val=$&half rise=2 targ v(xpump.enable) val=$&half fall=2

let ref_edge_ps = 1e12*max(ref_rise, ref_fall)
let track_window_ps = 1e12*track_window
let track_fall_ps = 1e12*track_fall
let pump_pulse_ps = 1e12*pulse_width
let pump_delay_ps = 1e12*pump_delay
let enable_width_ps = 1e12*enable_width
let enable_loss_ps = pump_pulse_ps - enable_width_ps
echo ref_edge_ps = $&ref_edge_ps
echo track_window_ps = $&track_window_ps
echo track_fall_ps = $&track_fall_ps
echo pump_pulse_ps = $&pump_pulse_ps
echo pump_delay_ps = $&pump_delay_ps
echo enable_width_ps = $&enable_width_ps
echo enable_loss_ps = $&enable_loss_ps

* the pump must start after the sampling instant and end within 150 ps, and refbuf's edge stays under 20 ps
if pump_delay_ps < 0 | pump_delay_ps > 30 | pump_pulse_ps > 150 | track_window_ps < 50 | ref_edge_ps > 20
  echo pulses out of range
  set failed = 1
end

* with pump_en high the enable gate passes the pulse, and must keep its width within 5%
if abs(enable_loss_ps) > 0.05*pump_pulse_ps
  echo the enable gate cuts the pump pulse
  set failed = 1
end
if $failed > 0
  quit 1
end
.endc
.end
