.subckt outbuf vdd vss out_clk clk_out

* tapered chain
* 36 fins: fanout of 4.5 from the 8-fin driver in taps
Nfirstn middle out_clk vss vss nmos_rvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
Nfirstp middle out_clk vdd vdd pmos_rvt l=20n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)}
* 160 fins: fanout of 4.5 again into the 100 fF spine
Nlastn clk_out middle vss vss nmos_rvt l=20n nfin=160 asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)}
Nlastp clk_out middle vdd vdd pmos_rvt l=20n nfin=160 asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)}

Cw_middle middle vss {cwire}
.ends outbuf
