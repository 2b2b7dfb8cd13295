.subckt refbuf vdd vss ref_in ref_clk

Np1 n1 ref_in vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn1 n1 ref_in vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

Np2 n2 n1 vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn2 n2 n1 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

Np3 n3 n2 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nn3 n3 n2 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* 16 fins: 7 ps edges into 10 flop clocks and pulsegen
Np4 ref_clk n3 vdd vdd pmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nn4 ref_clk n3 vss vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}

Cw_n1 n1 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_n3 n3 vss {cwire}
.ends refbuf
