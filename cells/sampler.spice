.subckt sampler vdd vss tap_p tap_n track track_b hold_p hold_n

* positive side
* 8 fins: about 700 ohm at mid-rail. Half-size dummies on both ends cancel the switch charge
* and keep the tap load the same whether tracking or holding.
Nswitch_p_n tap_p track hold_p vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nswitch_p_p tap_p track_b hold_p vdd pmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy_hold_p_n hold_p track_b hold_p vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndummy_hold_p_p hold_p track hold_p vdd pmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndummy_tap_p_n tap_p track_b tap_p vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndummy_tap_p_p tap_p track tap_p vdd pmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Chold_p hold_p vss {10f*cscale}

* negative side
Nswitch_n_n tap_n track hold_n vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nswitch_n_p tap_n track_b hold_n vdd pmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy_hold_n_n hold_n track_b hold_n vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndummy_hold_n_p hold_n track hold_n vdd pmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndummy_tap_n_n tap_n track_b tap_n vss nmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndummy_tap_n_p tap_n track tap_n vdd pmos_slvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Chold_n hold_n vss {10f*cscale}
.ends sampler
