support_bias: beta-multiplier start-up, bias point and resistor tracking
.include header.spice
.include cells.spice
.options method=trap reltol=1e-5

.param ramp=100p
Vdd vdd 0 dc {vdd} pwl(0 0 1n 0 {1n+ramp} {vdd})
X1 vdd 0 vbias bias

* pump mirror load
Vload drain 0 {vdd/2}
Nprobe drain vbias 0 0 nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nload drain vbias 0 0 nmos_rvt l=20n nfin=18 asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)}

* gm probe
Vstep gate vbias 0
Vgm drain_gm 0 {vdd/2}
Ngm drain_gm gate 0 0 nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* resistor scale as a node voltage
Vrscale rscale_node 0 {rscale}

.control
set failed = 0

* start-up from all nodes at 0 V
foreach edge 100p 1n
  alterparam ramp = $edge
  reset
  tran 5p 120n uic
  let vbias_end = 0
  let t_up = 0
  meas tran vbias_end avg v(vbias) from=100n to=120n
  let target = 0.95*vbias_end
  meas tran t_up when v(vbias)=target rise=1
  let t_end = time[length(time)-1]
  if t_end < 119n | vbias_end < 0.2 | t_up < 1n
    echo start-up failed with a $edge ramp
    set failed = 1
  end
  let startup_ns = (t_up - 1n)*1e9
  echo startup_ns_ramp_$edge = $&startup_ns
  echo vbias_ramp_$edge = $&vbias_end
end

* bias point after start-up
meas tran supply avg i(vdd) from=100n to=120n
meas tran load avg i(vload) from=100n to=120n
meas tran supply_voltage avg v(vdd) from=100n to=120n
let imirror_ua = -1e6*load/10
let power_uw = -1e6*supply*supply_voltage
echo vbias = $&vbias_end
echo imirror_2fin_ua = $&imirror_ua
echo power_uw = $&power_uw

* resistor scale as a number
op

* gm times loop resistance over resistor spread
let base = v(rscale_node)
set base = $&base
foreach spread 0.8 1.0 1.25
  let rs = $base*$spread
  set rs = $&rs
  alterparam rscale = $rs
  reset
  dc Vstep -4m 4m 1m
  let gm = (i(vgm)[0] - i(vgm)[8])/8m
  let gm_r = gm*20e3*$rs
  echo gm_r_spread_$spread = $&gm_r
end

if $failed > 0
  quit 1
end
.endc
.end
