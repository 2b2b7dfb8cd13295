.subckt band_drive vdd vss band_in6 band_in5 band_in4 band_in3 band_in2 band_in1 band_in0 band6 band5 band4 band3 band2 band1 band0

* four inverters a bit
* every bit has the same first two stages, so the logic sees one load on each band input. the third and last
* stages scale with the bit's switch and release gates, at a fanout of about 4 each, and a smaller bit pads its
* second stage with an idle inverter up to the 32 fins of bit 6's third stage, so the stages of every bit see
* the same fanouts and their delays track over corners. the small bits' stages sit a little above their share,
* since their wire and junction loads weigh more
* the last stage's nmos is a third wider than its pmos: switches turning on load a rising line more than a falling
* one, and with equal devices a carry's rising bit 6 led the falling bits by about 3 ps at ss

* bit 6
Nfirst6n first6 band_in6 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfirst6p first6 band_in6 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsecond6n second6 first6 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsecond6p second6 first6 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nthird6n third6 second6 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nthird6p third6 second6 vdd vdd pmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nlast6n band6 third6 vss vss nmos_rvt l=20n nfin=168 asej={jarea(168)} adej={jarea(168)} psej={jperim(168)} pdej={jperim(168)}
Nlast6p band6 third6 vdd vdd pmos_rvt l=20n nfin=124 asej={jarea(124)} adej={jarea(124)} psej={jperim(124)} pdej={jperim(124)}

* bit 5
Nfirst5n first5 band_in5 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfirst5p first5 band_in5 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsecond5n second5 first5 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsecond5p second5 first5 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nthird5n third5 second5 vss vss nmos_rvt l=20n nfin=17 asej={jarea(17)} adej={jarea(17)} psej={jperim(17)} pdej={jperim(17)}
Nthird5p third5 second5 vdd vdd pmos_rvt l=20n nfin=17 asej={jarea(17)} adej={jarea(17)} psej={jperim(17)} pdej={jperim(17)}
Nlast5n band5 third5 vss vss nmos_rvt l=20n nfin=88 asej={jarea(88)} adej={jarea(88)} psej={jperim(88)} pdej={jperim(88)}
Nlast5p band5 third5 vdd vdd pmos_rvt l=20n nfin=66 asej={jarea(66)} adej={jarea(66)} psej={jperim(66)} pdej={jperim(66)}
Nidle5n idle5 second5 vss vss nmos_rvt l=20n nfin=15 asej={jarea(15)} adej={jarea(15)} psej={jperim(15)} pdej={jperim(15)}
Nidle5p idle5 second5 vdd vdd pmos_rvt l=20n nfin=15 asej={jarea(15)} adej={jarea(15)} psej={jperim(15)} pdej={jperim(15)}

* bit 4
Nfirst4n first4 band_in4 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfirst4p first4 band_in4 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsecond4n second4 first4 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsecond4p second4 first4 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nthird4n third4 second4 vss vss nmos_rvt l=20n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}
Nthird4p third4 second4 vdd vdd pmos_rvt l=20n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}
Nlast4n band4 third4 vss vss nmos_rvt l=20n nfin=46 asej={jarea(46)} adej={jarea(46)} psej={jperim(46)} pdej={jperim(46)}
Nlast4p band4 third4 vdd vdd pmos_rvt l=20n nfin=35 asej={jarea(35)} adej={jarea(35)} psej={jperim(35)} pdej={jperim(35)}
Nidle4n idle4 second4 vss vss nmos_rvt l=20n nfin=23 asej={jarea(23)} adej={jarea(23)} psej={jperim(23)} pdej={jperim(23)}
Nidle4p idle4 second4 vdd vdd pmos_rvt l=20n nfin=23 asej={jarea(23)} adej={jarea(23)} psej={jperim(23)} pdej={jperim(23)}

* bit 3
Nfirst3n first3 band_in3 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfirst3p first3 band_in3 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsecond3n second3 first3 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsecond3p second3 first3 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nthird3n third3 second3 vss vss nmos_rvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nthird3p third3 second3 vdd vdd pmos_rvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nlast3n band3 third3 vss vss nmos_rvt l=20n nfin=25 asej={jarea(25)} adej={jarea(25)} psej={jperim(25)} pdej={jperim(25)}
Nlast3p band3 third3 vdd vdd pmos_rvt l=20n nfin=19 asej={jarea(19)} adej={jarea(19)} psej={jperim(19)} pdej={jperim(19)}
Nidle3n idle3 second3 vss vss nmos_rvt l=20n nfin=27 asej={jarea(27)} adej={jarea(27)} psej={jperim(27)} pdej={jperim(27)}
Nidle3p idle3 second3 vdd vdd pmos_rvt l=20n nfin=27 asej={jarea(27)} adej={jarea(27)} psej={jperim(27)} pdej={jperim(27)}

* bit 2
Nfirst2n first2 band_in2 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfirst2p first2 band_in2 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsecond2n second2 first2 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsecond2p second2 first2 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nthird2n third2 second2 vss vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nthird2p third2 second2 vdd vdd pmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nlast2n band2 third2 vss vss nmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nlast2p band2 third2 vdd vdd pmos_rvt l=20n nfin=11 asej={jarea(11)} adej={jarea(11)} psej={jperim(11)} pdej={jperim(11)}
Nidle2n idle2 second2 vss vss nmos_rvt l=20n nfin=29 asej={jarea(29)} adej={jarea(29)} psej={jperim(29)} pdej={jperim(29)}
Nidle2p idle2 second2 vdd vdd pmos_rvt l=20n nfin=29 asej={jarea(29)} adej={jarea(29)} psej={jperim(29)} pdej={jperim(29)}

* bit 1
Nfirst1n first1 band_in1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfirst1p first1 band_in1 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsecond1n second1 first1 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsecond1p second1 first1 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nthird1n third1 second1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nthird1p third1 second1 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlast1n band1 third1 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlast1p band1 third1 vdd vdd pmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Nidle1n idle1 second1 vss vss nmos_rvt l=20n nfin=30 asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)}
Nidle1p idle1 second1 vdd vdd pmos_rvt l=20n nfin=30 asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)}

* bit 0
Nfirst0n first0 band_in0 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfirst0p first0 band_in0 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsecond0n second0 first0 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsecond0p second0 first0 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nthird0n third0 second0 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nthird0p third0 second0 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlast0n band0 third0 vss vss nmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Nlast0p band0 third0 vdd vdd pmos_rvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nidle0n idle0 second0 vss vss nmos_rvt l=20n nfin=30 asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)}
Nidle0p idle0 second0 vdd vdd pmos_rvt l=20n nfin=30 asej={jarea(30)} adej={jarea(30)} psej={jperim(30)} pdej={jperim(30)}

* wire loads
Cw_first6 first6 vss {cwire}
Cw_second6 second6 vss {cwire}
Cw_third6 third6 vss {cwire}
Cw_first5 first5 vss {cwire}
Cw_second5 second5 vss {cwire}
Cw_third5 third5 vss {cwire}
Cw_idle5 idle5 vss {cwire}
Cw_first4 first4 vss {cwire}
Cw_second4 second4 vss {cwire}
Cw_third4 third4 vss {cwire}
Cw_idle4 idle4 vss {cwire}
Cw_first3 first3 vss {cwire}
Cw_second3 second3 vss {cwire}
Cw_third3 third3 vss {cwire}
Cw_idle3 idle3 vss {cwire}
Cw_first2 first2 vss {cwire}
Cw_second2 second2 vss {cwire}
Cw_third2 third2 vss {cwire}
Cw_idle2 idle2 vss {cwire}
Cw_first1 first1 vss {cwire}
Cw_second1 second1 vss {cwire}
Cw_third1 third1 vss {cwire}
Cw_idle1 idle1 vss {cwire}
Cw_first0 first0 vss {cwire}
Cw_second0 second0 vss {cwire}
Cw_third0 third0 vss {cwire}
Cw_idle0 idle0 vss {cwire}
.ends band_drive
