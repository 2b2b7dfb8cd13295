.subckt pulsegen vdd vss ref_clk track track_b pump_pulse

* track delay
* 32 fins of load: an 80 ps track window
Np1 s1 ref_clk vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn1 s1 ref_clk vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nc1 vss s1 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}

Np2 s2 s1 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn2 s2 s1 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nc2 vss s2 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}

Np3 s3 s2 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn3 s3 s2 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* track window
* 8 fins: the sampler's 32 fins of gate on each phase
Np4 track_b ref_clk vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Np5 track_b s3 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nn4 track_b ref_clk mid vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nn5 mid s3 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

Np6 track track_b vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nn6 track track_b vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* pump pulse replica
* each stage slews a scaled capacitor from one rvt fin, as a tap driver slews the hold capacitors,
* so the pulse stretches with the taps' edge time over process, supply, temperature and cscale.
* 1.25 fF a stage: an 80 ps pulse at tt
Np7 r1 s3 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn7 r1 s3 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cr1 r1 vss {1.25f*cscale}

Np8 r2 r1 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn8 r2 r1 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cr2 r2 vss {1.25f*cscale}

Np9 r3 r2 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn9 r3 r2 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cr3 r3 vss {1.25f*cscale}

* start the pump a few ps after the sampling instant
Np10 d1 s3 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn10 d1 s3 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Np11 d2 d1 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nn11 d2 d1 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

Np12 nor d2 vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Np13 pump_pulse r3 nor vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nn12 pump_pulse d2 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nn13 pump_pulse r3 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

Cw_s1 s1 vss {cwire}
Cw_s2 s2 vss {cwire}
Cw_s3 s3 vss {cwire}
Cw_r1 r1 vss {cwire}
Cw_r2 r2 vss {cwire}
Cw_r3 r3 vss {cwire}
Cw_mid mid vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_nor nor vss {cwire}
.ends pulsegen
