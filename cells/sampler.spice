.subckt sampler vdd vss tap_p tap_n track track_b hold_p hold_n

* positive side
* 8 fins: about 700 ohm at mid-rail, half-size dummies on both sides
Nsp tap_p track hold_p vss nmos_slvt l=20n nfin=8
Npsp tap_p track_b hold_p vdd pmos_slvt l=20n nfin=8
Ndhp hold_p track_b hold_p vss nmos_slvt l=20n nfin=4
Npdhp hold_p track hold_p vdd pmos_slvt l=20n nfin=4
Ndtp tap_p track_b tap_p vss nmos_slvt l=20n nfin=4
Npdtp tap_p track tap_p vdd pmos_slvt l=20n nfin=4
Chp hold_p vss {10f*cscale}

* negative side
Nsn tap_n track hold_n vss nmos_slvt l=20n nfin=8
Npsn tap_n track_b hold_n vdd pmos_slvt l=20n nfin=8
Ndhn hold_n track_b hold_n vss nmos_slvt l=20n nfin=4
Npdhn hold_n track hold_n vdd pmos_slvt l=20n nfin=4
Ndtn tap_n track_b tap_n vss nmos_slvt l=20n nfin=4
Npdtn tap_n track tap_n vdd pmos_slvt l=20n nfin=4
Chn hold_n vss {10f*cscale}
.ends sampler
