.subckt taps vdd vss p0 p1 p2 p3 p4 p5 p6 p7 tap_p tap_n tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0 out_clk

* isolation inverters
* 4 fins: under 1 fF on a ring node, each drives a flop and one second-level inverter
* tdc_k is the inverse of p_k+4, so it follows p_k one gate later.
Niso0n tdc4 p0 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso0p tdc4 p0 vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso1n tdc5 p1 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso1p tdc5 p1 vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso2n tdc6 p2 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso2p tdc6 p2 vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso3n tdc7 p3 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso3p tdc7 p3 vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso4n tdc0 p4 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso4p tdc0 p4 vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso5n tdc1 p5 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso5p tdc1 p5 vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso6n tdc2 p6 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso6p tdc2 p6 vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso7n tdc3 p7 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Niso7p tdc3 p7 vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* sampler and clock drivers
* 8 fins: sharp tap edges into the sampler's switches and hold capacitors
Ntapp_n tap_p tdc4 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ntapp_p tap_p tdc4 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ntapn_n tap_n tdc0 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ntapn_p tap_n tdc0 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nclk_n out_clk tdc6 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nclk_p out_clk tdc6 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* dummies
* 8 fins: give every tdc net the same load as the three drivers
Ndummy1n spare1 tdc1 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy1p spare1 tdc1 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy2n spare2 tdc2 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy2p spare2 tdc2 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy3n spare3 tdc3 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy3p spare3 tdc3 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy5n spare5 tdc5 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy5p spare5 tdc5 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy7n spare7 tdc7 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndummy7p spare7 tdc7 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* wire loads
Cw_spare1 spare1 vss {cwire}
Cw_spare2 spare2 vss {cwire}
Cw_spare3 spare3 vss {cwire}
Cw_spare5 spare5 vss {cwire}
Cw_spare7 spare7 vss {cwire}
.ends taps
