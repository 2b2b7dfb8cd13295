.subckt bias vdd vss vbias
* 2 fins rvt, like the pump mirrors: 10 uA at 0.41 V
Nref vbias vbias vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* 8 fins: four times the reference width
Nwide pgate vbias source vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rdegen source vss {6.5k*rscale}
* 4 fins: low source-gate drop at 0.665 V
Nmirror vbias pgate vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndiode pgate pgate vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Cdecouple vbias vss {0.25p*cscale}

* start-up
* 1 fin, stack of 4: a few uA pulls kick up
Npull1 up1 vss vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npull2 up2 vss up1 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npull3 up3 vss up2 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npull4 kick vss up3 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsense kick vbias vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nkick pgate kick vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

Cw_pgate pgate vss {cwire}
Cw_source source vss {cwire}
Cw_up1 up1 vss {cwire}
Cw_up2 up2 vss {cwire}
Cw_up3 up3 vss {cwire}
Cw_kick kick vss {cwire}
.ends bias
