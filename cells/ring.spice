.subckt ring vdd vss vctrl band6 band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7

* stage inverters
* 64 fins: 6.6 GHz at code 0, 1.3 mW at 4 GHz
Nstage0n p0 p3 tail vss nmos_rvt l=20n nfin=64
Nstage0p p0 p3 vdd vdd pmos_rvt l=20n nfin=64
Nstage1n p1 p4 tail vss nmos_rvt l=20n nfin=64
Nstage1p p1 p4 vdd vdd pmos_rvt l=20n nfin=64
Nstage2n p2 p5 tail vss nmos_rvt l=20n nfin=64
Nstage2p p2 p5 vdd vdd pmos_rvt l=20n nfin=64
Nstage3n p3 p6 tail vss nmos_rvt l=20n nfin=64
Nstage3p p3 p6 vdd vdd pmos_rvt l=20n nfin=64
Nstage4n p4 p7 tail vss nmos_rvt l=20n nfin=64
Nstage4p p4 p7 vdd vdd pmos_rvt l=20n nfin=64
Nstage5n p5 p0 tail vss nmos_rvt l=20n nfin=64
Nstage5p p5 p0 vdd vdd pmos_rvt l=20n nfin=64
Nstage6n p6 p1 tail vss nmos_rvt l=20n nfin=64
Nstage6p p6 p1 vdd vdd pmos_rvt l=20n nfin=64
Nstage7n p7 p2 tail vss nmos_rvt l=20n nfin=64
Nstage7p p7 p2 vdd vdd pmos_rvt l=20n nfin=64

* keepers
* 16 fins: a quarter of the stage, since stronger keepers bow the period against code
Nkeep0n p0 p4 tail vss nmos_rvt l=20n nfin=16
Nkeep0p p0 p4 vdd vdd pmos_rvt l=20n nfin=16
Nkeep4n p4 p0 tail vss nmos_rvt l=20n nfin=16
Nkeep4p p4 p0 vdd vdd pmos_rvt l=20n nfin=16
Nkeep1n p1 p5 tail vss nmos_rvt l=20n nfin=16
Nkeep1p p1 p5 vdd vdd pmos_rvt l=20n nfin=16
Nkeep5n p5 p1 tail vss nmos_rvt l=20n nfin=16
Nkeep5p p5 p1 vdd vdd pmos_rvt l=20n nfin=16
Nkeep2n p2 p6 tail vss nmos_rvt l=20n nfin=16
Nkeep2p p2 p6 vdd vdd pmos_rvt l=20n nfin=16
Nkeep6n p6 p2 tail vss nmos_rvt l=20n nfin=16
Nkeep6p p6 p2 vdd vdd pmos_rvt l=20n nfin=16
Nkeep3n p3 p7 tail vss nmos_rvt l=20n nfin=16
Nkeep3p p3 p7 vdd vdd pmos_rvt l=20n nfin=16
Nkeep7n p7 p3 tail vss nmos_rvt l=20n nfin=16
Nkeep7p p7 p3 vdd vdd pmos_rvt l=20n nfin=16

* footer
* 200 fins: carries most of the current and starves lightly, tail near 50 mV
Nfixed tail vdd vss vss nmos_rvt l=20n nfin=200

* fine tuning
* three stacked pairs (twice the length, for flicker noise) in slvt, lvt and sram flavours. each pair's gain
* peaks at a different vctrl and falls beyond it, so their sum stays within 1.3:1 from 25 to 75% of vdd.
* slvt pair: already on at 25% of vdd at ff and -40 C. the 30-fin device at vdd below it flattens its peak
Ntune_low1 tail vctrl stack_low vss nmos_slvt l=20n nfin=300
Ntune_low2 stack_low vctrl degen vss nmos_slvt l=20n nfin=300
Ndegen degen vdd vss vss nmos_rvt l=20n nfin=30
* lvt pair: fills the middle of the window
Ntune_mid1 tail vctrl stack_mid vss nmos_lvt l=20n nfin=63
Ntune_mid2 stack_mid vctrl vss vss nmos_lvt l=20n nfin=63
* sram pair: turns on last and holds the gain in the top quarter
Ntune_high1 tail vctrl stack_high vss nmos_sram l=20n nfin=105
Ntune_high2 stack_high vctrl vss vss nmos_sram l=20n nfin=105

* fixed load
* 6 fF: sets the period at code 0 without the bow that a keeper adds
Cfixed_p0 p0 vss {6f*cscale}
Cfixed_p1 p1 vss {6f*cscale}
Cfixed_p2 p2 vss {6f*cscale}
Cfixed_p3 p3 vss {6f*cscale}
Cfixed_p4 p4 vss {6f*cscale}
Cfixed_p5 p5 vss {6f*cscale}
Cfixed_p6 p6 vss {6f*cscale}
Cfixed_p7 p7 vss {6f*cscale}

* band capacitors
* the channel of a switch that is on is the band capacitor, so each source is left floating and only
* the drain overlap loads the node when off. 23.2 fins a code give 2.5:1 in period over the codes.
* every switch is 4.2 fins short of its binary weight, since the wire load on its source counts as 4.2 fins.
Nband6_p0 p0 band6 cap6_p0 vss nmos_rvt l=20n nfin=1485
Nband6_p1 p1 band6 cap6_p1 vss nmos_rvt l=20n nfin=1485
Nband6_p2 p2 band6 cap6_p2 vss nmos_rvt l=20n nfin=1485
Nband6_p3 p3 band6 cap6_p3 vss nmos_rvt l=20n nfin=1485
Nband6_p4 p4 band6 cap6_p4 vss nmos_rvt l=20n nfin=1485
Nband6_p5 p5 band6 cap6_p5 vss nmos_rvt l=20n nfin=1485
Nband6_p6 p6 band6 cap6_p6 vss nmos_rvt l=20n nfin=1485
Nband6_p7 p7 band6 cap6_p7 vss nmos_rvt l=20n nfin=1485
Nband5_p0 p0 band5 cap5_p0 vss nmos_rvt l=20n nfin=739
Nband5_p1 p1 band5 cap5_p1 vss nmos_rvt l=20n nfin=739
Nband5_p2 p2 band5 cap5_p2 vss nmos_rvt l=20n nfin=739
Nband5_p3 p3 band5 cap5_p3 vss nmos_rvt l=20n nfin=739
Nband5_p4 p4 band5 cap5_p4 vss nmos_rvt l=20n nfin=739
Nband5_p5 p5 band5 cap5_p5 vss nmos_rvt l=20n nfin=739
Nband5_p6 p6 band5 cap5_p6 vss nmos_rvt l=20n nfin=739
Nband5_p7 p7 band5 cap5_p7 vss nmos_rvt l=20n nfin=739
Nband4_p0 p0 band4 cap4_p0 vss nmos_rvt l=20n nfin=368
Nband4_p1 p1 band4 cap4_p1 vss nmos_rvt l=20n nfin=368
Nband4_p2 p2 band4 cap4_p2 vss nmos_rvt l=20n nfin=368
Nband4_p3 p3 band4 cap4_p3 vss nmos_rvt l=20n nfin=368
Nband4_p4 p4 band4 cap4_p4 vss nmos_rvt l=20n nfin=368
Nband4_p5 p5 band4 cap4_p5 vss nmos_rvt l=20n nfin=368
Nband4_p6 p6 band4 cap4_p6 vss nmos_rvt l=20n nfin=368
Nband4_p7 p7 band4 cap4_p7 vss nmos_rvt l=20n nfin=368
Nband3_p0 p0 band3 cap3_p0 vss nmos_rvt l=20n nfin=182
Nband3_p1 p1 band3 cap3_p1 vss nmos_rvt l=20n nfin=182
Nband3_p2 p2 band3 cap3_p2 vss nmos_rvt l=20n nfin=182
Nband3_p3 p3 band3 cap3_p3 vss nmos_rvt l=20n nfin=182
Nband3_p4 p4 band3 cap3_p4 vss nmos_rvt l=20n nfin=182
Nband3_p5 p5 band3 cap3_p5 vss nmos_rvt l=20n nfin=182
Nband3_p6 p6 band3 cap3_p6 vss nmos_rvt l=20n nfin=182
Nband3_p7 p7 band3 cap3_p7 vss nmos_rvt l=20n nfin=182
Nband2_p0 p0 band2 cap2_p0 vss nmos_rvt l=20n nfin=89
Nband2_p1 p1 band2 cap2_p1 vss nmos_rvt l=20n nfin=89
Nband2_p2 p2 band2 cap2_p2 vss nmos_rvt l=20n nfin=89
Nband2_p3 p3 band2 cap2_p3 vss nmos_rvt l=20n nfin=89
Nband2_p4 p4 band2 cap2_p4 vss nmos_rvt l=20n nfin=89
Nband2_p5 p5 band2 cap2_p5 vss nmos_rvt l=20n nfin=89
Nband2_p6 p6 band2 cap2_p6 vss nmos_rvt l=20n nfin=89
Nband2_p7 p7 band2 cap2_p7 vss nmos_rvt l=20n nfin=89
Nband1_p0 p0 band1 cap1_p0 vss nmos_rvt l=20n nfin=42
Nband1_p1 p1 band1 cap1_p1 vss nmos_rvt l=20n nfin=42
Nband1_p2 p2 band1 cap1_p2 vss nmos_rvt l=20n nfin=42
Nband1_p3 p3 band1 cap1_p3 vss nmos_rvt l=20n nfin=42
Nband1_p4 p4 band1 cap1_p4 vss nmos_rvt l=20n nfin=42
Nband1_p5 p5 band1 cap1_p5 vss nmos_rvt l=20n nfin=42
Nband1_p6 p6 band1 cap1_p6 vss nmos_rvt l=20n nfin=42
Nband1_p7 p7 band1 cap1_p7 vss nmos_rvt l=20n nfin=42
Nband0_p0 p0 band0 cap0_p0 vss nmos_rvt l=20n nfin=19
Nband0_p1 p1 band0 cap0_p1 vss nmos_rvt l=20n nfin=19
Nband0_p2 p2 band0 cap0_p2 vss nmos_rvt l=20n nfin=19
Nband0_p3 p3 band0 cap0_p3 vss nmos_rvt l=20n nfin=19
Nband0_p4 p4 band0 cap0_p4 vss nmos_rvt l=20n nfin=19
Nband0_p5 p5 band0 cap0_p5 vss nmos_rvt l=20n nfin=19
Nband0_p6 p6 band0 cap0_p6 vss nmos_rvt l=20n nfin=19
Nband0_p7 p7 band0 cap0_p7 vss nmos_rvt l=20n nfin=19

* wire loads
Cw_tail tail vss {cwire}
Cw_stack_low stack_low vss {cwire}
Cw_degen degen vss {cwire}
Cw_stack_mid stack_mid vss {cwire}
Cw_stack_high stack_high vss {cwire}
Cw_cap6_p0 cap6_p0 vss {cwire}
Cw_cap6_p1 cap6_p1 vss {cwire}
Cw_cap6_p2 cap6_p2 vss {cwire}
Cw_cap6_p3 cap6_p3 vss {cwire}
Cw_cap6_p4 cap6_p4 vss {cwire}
Cw_cap6_p5 cap6_p5 vss {cwire}
Cw_cap6_p6 cap6_p6 vss {cwire}
Cw_cap6_p7 cap6_p7 vss {cwire}
Cw_cap5_p0 cap5_p0 vss {cwire}
Cw_cap5_p1 cap5_p1 vss {cwire}
Cw_cap5_p2 cap5_p2 vss {cwire}
Cw_cap5_p3 cap5_p3 vss {cwire}
Cw_cap5_p4 cap5_p4 vss {cwire}
Cw_cap5_p5 cap5_p5 vss {cwire}
Cw_cap5_p6 cap5_p6 vss {cwire}
Cw_cap5_p7 cap5_p7 vss {cwire}
Cw_cap4_p0 cap4_p0 vss {cwire}
Cw_cap4_p1 cap4_p1 vss {cwire}
Cw_cap4_p2 cap4_p2 vss {cwire}
Cw_cap4_p3 cap4_p3 vss {cwire}
Cw_cap4_p4 cap4_p4 vss {cwire}
Cw_cap4_p5 cap4_p5 vss {cwire}
Cw_cap4_p6 cap4_p6 vss {cwire}
Cw_cap4_p7 cap4_p7 vss {cwire}
Cw_cap3_p0 cap3_p0 vss {cwire}
Cw_cap3_p1 cap3_p1 vss {cwire}
Cw_cap3_p2 cap3_p2 vss {cwire}
Cw_cap3_p3 cap3_p3 vss {cwire}
Cw_cap3_p4 cap3_p4 vss {cwire}
Cw_cap3_p5 cap3_p5 vss {cwire}
Cw_cap3_p6 cap3_p6 vss {cwire}
Cw_cap3_p7 cap3_p7 vss {cwire}
Cw_cap2_p0 cap2_p0 vss {cwire}
Cw_cap2_p1 cap2_p1 vss {cwire}
Cw_cap2_p2 cap2_p2 vss {cwire}
Cw_cap2_p3 cap2_p3 vss {cwire}
Cw_cap2_p4 cap2_p4 vss {cwire}
Cw_cap2_p5 cap2_p5 vss {cwire}
Cw_cap2_p6 cap2_p6 vss {cwire}
Cw_cap2_p7 cap2_p7 vss {cwire}
Cw_cap1_p0 cap1_p0 vss {cwire}
Cw_cap1_p1 cap1_p1 vss {cwire}
Cw_cap1_p2 cap1_p2 vss {cwire}
Cw_cap1_p3 cap1_p3 vss {cwire}
Cw_cap1_p4 cap1_p4 vss {cwire}
Cw_cap1_p5 cap1_p5 vss {cwire}
Cw_cap1_p6 cap1_p6 vss {cwire}
Cw_cap1_p7 cap1_p7 vss {cwire}
Cw_cap0_p0 cap0_p0 vss {cwire}
Cw_cap0_p1 cap0_p1 vss {cwire}
Cw_cap0_p2 cap0_p2 vss {cwire}
Cw_cap0_p3 cap0_p3 vss {cwire}
Cw_cap0_p4 cap0_p4 vss {cwire}
Cw_cap0_p5 cap0_p5 vss {cwire}
Cw_cap0_p6 cap0_p6 vss {cwire}
Cw_cap0_p7 cap0_p7 vss {cwire}
.ends ring
