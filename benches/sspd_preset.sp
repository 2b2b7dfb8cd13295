sspd_preset: preset source from empty filter capacitors, then a 17 uA load on zero and on vctrl in turn, then release
.include header.spice
.include cells.spice
.options method=trap

Vdd vdd 0 {vdd}
Vpump pump_supply 0 {vdd}
Xbias vdd 0 vbias bias

* preset from kit inverters until 120 ns
Vpreset preset_source 0 pwl(0 0 120n 0 120.1n {vdd})
Npreset_drive_n preset preset_source 0 0 nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npreset_drive_p preset preset_source vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Vlow low_source 0 0
Vmid mid_source 0 {vdd/2}
Rpump_pulse low_source pump_pulse 1k
Rpump_en low_source pump_en 1k
Rgain1 low_source gain1 1k
Rgain0 low_source gain0 1k
Rsteer_up low_source steer_up 1k
Rsteer_dn low_source steer_dn 1k
Rhold_p mid_source hold_p 1k
Rhold_n mid_source hold_n 1k
Xpump pump_supply 0 hold_p hold_n pump_pulse pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero gm_pump
Xfilter vdd 0 vctrl zero loop_filter
Iload_zero zero 0 pwl(0 0 80n 0 80.1n 17u 95n 17u 95.1n 0)
Iload_vctrl vctrl 0 pwl(0 0 95.1n 0 95.2n 17u 110n 17u 110.1n 0)

Cw_preset preset 0 {cwire}
Cw_vbias vbias 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_zero zero 0 {cwire}

* both filter capacitors start empty
.ic v(vctrl)=0 v(zero)=0

.control
set failed = 0
tran 10p 140n 0 10p uic

meas tran source_v find v(zero) at=79.9n
let band_low = source_v - 7m
let band_high = source_v + 7m
meas tran zero_settle when v(zero)=$&band_low rise=1
meas tran vctrl_settle when v(vctrl)=$&band_low rise=1
let zero_after = zero_settle + 10p
let vctrl_after = vctrl_settle + 10p
meas tran zero_floor min v(zero) from=$&zero_after to=79.9n
meas tran vctrl_floor min v(vctrl) from=$&vctrl_after to=79.9n
meas tran zero_peak max v(zero) from=1n to=79.9n
meas tran vctrl_peak max v(vctrl) from=1n to=79.9n
meas tran zero_loaded min v(zero) from=90n to=95n
meas tran vctrl_source find v(vctrl) at=79.9n
meas tran vctrl_loaded min v(vctrl) from=105n to=110n
meas tran supply_preset find i(vpump) at=79.9n
meas tran supply_released avg i(vpump) from=130n to=140n

let zero_settle_ns = 1e9*zero_settle
let vctrl_settle_ns = 1e9*vctrl_settle
let zero_drop_mv = 1e3*(source_v - zero_loaded)
let vctrl_drop_mv = 1e3*(vctrl_source - vctrl_loaded)
let zero_thevenin_ohm = (source_v - zero_loaded)/17u
let vctrl_thevenin_ohm = (vctrl_source - vctrl_loaded)/17u
let thevenin_ohm = (zero_thevenin_ohm + vctrl_thevenin_ohm + abs(zero_thevenin_ohm - vctrl_thevenin_ohm))/2
let supply_preset_ua = -1e6*supply_preset
let supply_released_ua = -1e6*supply_released
echo source_v = $&source_v
echo zero_settle_ns = $&zero_settle_ns
echo vctrl_settle_ns = $&vctrl_settle_ns
echo zero_drop_mv = $&zero_drop_mv
echo vctrl_drop_mv = $&vctrl_drop_mv
echo zero_thevenin_ohm = $&zero_thevenin_ohm
echo vctrl_thevenin_ohm = $&vctrl_thevenin_ohm
echo thevenin_ohm = $&thevenin_ohm
echo supply_preset_ua = $&supply_preset_ua
echo supply_released_ua = $&supply_released_ua

* settling is read where each node first enters the band, so leaving it again fails
if zero_peak > band_high | vctrl_peak > band_high | zero_floor < band_low | vctrl_floor < band_low
  echo preset did not settle within 7 mV before the load
  set failed = 1
end
if zero_drop_mv > 7 | vctrl_drop_mv > 7
  echo preset drooped more than 7 mV under 17 uA
  set failed = 1
end
if $failed > 0
  quit 1
end
.endc
.end
