.subckt ring vdd vss vctrl band6 band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7

* stage inverters
* two stacked 58-fin devices a side: twice the length for flicker noise, and the ring's own load
* against the band sets 4.7 GHz at ss code 0 and 3.15 GHz at ff code 127
Nstage0n p0 p3 stage0n vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage0ns stage0n p3 tail vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage0p p0 p3 stage0p vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage0ps stage0p p3 vdd vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage1n p1 p4 stage1n vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage1ns stage1n p4 tail vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage1p p1 p4 stage1p vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage1ps stage1p p4 vdd vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage2n p2 p5 stage2n vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage2ns stage2n p5 tail vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage2p p2 p5 stage2p vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage2ps stage2p p5 vdd vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage3n p3 p6 stage3n vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage3ns stage3n p6 tail vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage3p p3 p6 stage3p vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage3ps stage3p p6 vdd vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage4n p4 p7 stage4n vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage4ns stage4n p7 tail vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage4p p4 p7 stage4p vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage4ps stage4p p7 vdd vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage5n p5 p0 stage5n vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage5ns stage5n p0 tail vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage5p p5 p0 stage5p vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage5ps stage5p p0 vdd vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage6n p6 p1 stage6n vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage6ns stage6n p1 tail vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage6p p6 p1 stage6p vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage6ps stage6p p1 vdd vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage7n p7 p2 stage7n vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage7ns stage7n p2 tail vss nmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage7p p7 p2 stage7p vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}
Nstage7ps stage7p p2 vdd vdd pmos_rvt l=20n nfin=58 asej={jarea(58)} adej={jarea(58)} psej={jperim(58)} pdej={jperim(58)}

* keepers
* 14 fins: a quarter of the stage, since stronger keepers bow the period against code
Nkeep0n p0 p4 tail vss nmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep0p p0 p4 vdd vdd pmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep4n p4 p0 tail vss nmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep4p p4 p0 vdd vdd pmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep1n p1 p5 tail vss nmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep1p p1 p5 vdd vdd pmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep5n p5 p1 tail vss nmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep5p p5 p1 vdd vdd pmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep2n p2 p6 tail vss nmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep2p p2 p6 vdd vdd pmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep6n p6 p2 tail vss nmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep6p p6 p2 vdd vdd pmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep3n p3 p7 tail vss nmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep3p p3 p7 vdd vdd pmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep7n p7 p3 tail vss nmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}
Nkeep7p p7 p3 vdd vdd pmos_rvt l=20n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)}

* footer
* 130 fins: carries most of the current and starves lightly
Nfixed tail vdd vss vss nmos_rvt l=20n nfin=130 asej={jarea(130)} adej={jarea(130)} psej={jperim(130)} pdej={jperim(130)}

* fine tuning
* three stacked pairs (twice the length, for flicker noise) in slvt, lvt and sram flavours. each pair's gain
* peaks at a different vctrl and falls beyond it, so their sum stays within 1.4:1 from 25 to 75% of vdd.
* slvt pair: already on at 25% of vdd at ff and -40 C. the 40-fin device at vdd below it flattens its peak
Ntune_low1 tail vctrl stack_low vss nmos_slvt l=20n nfin=330 asej={jarea(330)} adej={jarea(330)} psej={jperim(330)} pdej={jperim(330)}
Ntune_low2 stack_low vctrl degen vss nmos_slvt l=20n nfin=330 asej={jarea(330)} adej={jarea(330)} psej={jperim(330)} pdej={jperim(330)}
Ndegen degen vdd vss vss nmos_rvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}
* lvt pair: fills the middle of the window
Ntune_mid1 tail vctrl stack_mid vss nmos_lvt l=20n nfin=84 asej={jarea(84)} adej={jarea(84)} psej={jperim(84)} pdej={jperim(84)}
Ntune_mid2 stack_mid vctrl vss vss nmos_lvt l=20n nfin=84 asej={jarea(84)} adej={jarea(84)} psej={jperim(84)} pdej={jperim(84)}
* sram pair: turns on last and holds the gain in the top quarter
Ntune_high1 tail vctrl stack_high vss nmos_sram l=20n nfin=200 asej={jarea(200)} adej={jarea(200)} psej={jperim(200)} pdej={jperim(200)}
Ntune_high2 stack_high vctrl vss vss nmos_sram l=20n nfin=200 asej={jarea(200)} adej={jarea(200)} psej={jperim(200)} pdej={jperim(200)}

* band inverses
* they raise and hold the switch nodes of the units that are off and draw nothing from those that are on.
* half a fin a code: the largest lifts its eight 32 fF units within about 100 ps
Nrelease6n release6 band6 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nrelease6p release6 band6 vdd vdd pmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Nrelease5n release5 band5 vss vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nrelease5p release5 band5 vdd vdd pmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nrelease4n release4 band4 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrelease4p release4 band4 vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nrelease3n release3 band3 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrelease3p release3 band3 vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrelease2n release2 band2 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrelease2p release2 band2 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrelease1n release1 band1 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrelease1p release1 band1 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrelease0n release0 band0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrelease0p release0 band0 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* band units
* an ideal capacitor behind an nmos switch to ground, one fin a code, since the kit's mos capacitor switches
* only 1.75 to 1 on the ring with its own diffusion behind it. an off unit leaves its capacitor in series
* with the switch node's 0.15 fF of wire and 37 aF a fin of diffusion, so each capacitor is sized for a step
* of 0.46 fF a code (0.624 fF at bit 0 up to 32 fF at bit 6) and the carries match the other steps.
* a diode-connected pmos lifts a unit that turns off to a threshold below vdd within about 100 ps, so the
* node never swings below ground and turns its switch back on. the hold resistor then takes it to vdd and
* falls as the unit grows, so every off unit floats alike (19 times its reactance at 3 GHz)
Cband6_p0 p0 unit6_p0 {32f*cscale}
Nswitch6_p0 unit6_p0 band6 vss vss nmos_rvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Rhold6_p0 unit6_p0 release6 {31250*rscale}
Nrise6_p0 unit6_p0 unit6_p0 release6 vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Cband6_p1 p1 unit6_p1 {32f*cscale}
Nswitch6_p1 unit6_p1 band6 vss vss nmos_rvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Rhold6_p1 unit6_p1 release6 {31250*rscale}
Nrise6_p1 unit6_p1 unit6_p1 release6 vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Cband6_p2 p2 unit6_p2 {32f*cscale}
Nswitch6_p2 unit6_p2 band6 vss vss nmos_rvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Rhold6_p2 unit6_p2 release6 {31250*rscale}
Nrise6_p2 unit6_p2 unit6_p2 release6 vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Cband6_p3 p3 unit6_p3 {32f*cscale}
Nswitch6_p3 unit6_p3 band6 vss vss nmos_rvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Rhold6_p3 unit6_p3 release6 {31250*rscale}
Nrise6_p3 unit6_p3 unit6_p3 release6 vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Cband6_p4 p4 unit6_p4 {32f*cscale}
Nswitch6_p4 unit6_p4 band6 vss vss nmos_rvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Rhold6_p4 unit6_p4 release6 {31250*rscale}
Nrise6_p4 unit6_p4 unit6_p4 release6 vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Cband6_p5 p5 unit6_p5 {32f*cscale}
Nswitch6_p5 unit6_p5 band6 vss vss nmos_rvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Rhold6_p5 unit6_p5 release6 {31250*rscale}
Nrise6_p5 unit6_p5 unit6_p5 release6 vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Cband6_p6 p6 unit6_p6 {32f*cscale}
Nswitch6_p6 unit6_p6 band6 vss vss nmos_rvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Rhold6_p6 unit6_p6 release6 {31250*rscale}
Nrise6_p6 unit6_p6 unit6_p6 release6 vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Cband6_p7 p7 unit6_p7 {32f*cscale}
Nswitch6_p7 unit6_p7 band6 vss vss nmos_rvt l=20n nfin=64 asej={jarea(64)} adej={jarea(64)} psej={jperim(64)} pdej={jperim(64)}
Rhold6_p7 unit6_p7 release6 {31250*rscale}
Nrise6_p7 unit6_p7 unit6_p7 release6 vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Cband5_p0 p0 unit5_p0 {16.06f*cscale}
Nswitch5_p0 unit5_p0 band5 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Rhold5_p0 unit5_p0 release5 {62500*rscale}
Nrise5_p0 unit5_p0 unit5_p0 release5 vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Cband5_p1 p1 unit5_p1 {16.06f*cscale}
Nswitch5_p1 unit5_p1 band5 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Rhold5_p1 unit5_p1 release5 {62500*rscale}
Nrise5_p1 unit5_p1 unit5_p1 release5 vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Cband5_p2 p2 unit5_p2 {16.06f*cscale}
Nswitch5_p2 unit5_p2 band5 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Rhold5_p2 unit5_p2 release5 {62500*rscale}
Nrise5_p2 unit5_p2 unit5_p2 release5 vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Cband5_p3 p3 unit5_p3 {16.06f*cscale}
Nswitch5_p3 unit5_p3 band5 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Rhold5_p3 unit5_p3 release5 {62500*rscale}
Nrise5_p3 unit5_p3 unit5_p3 release5 vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Cband5_p4 p4 unit5_p4 {16.06f*cscale}
Nswitch5_p4 unit5_p4 band5 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Rhold5_p4 unit5_p4 release5 {62500*rscale}
Nrise5_p4 unit5_p4 unit5_p4 release5 vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Cband5_p5 p5 unit5_p5 {16.06f*cscale}
Nswitch5_p5 unit5_p5 band5 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Rhold5_p5 unit5_p5 release5 {62500*rscale}
Nrise5_p5 unit5_p5 unit5_p5 release5 vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Cband5_p6 p6 unit5_p6 {16.06f*cscale}
Nswitch5_p6 unit5_p6 band5 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Rhold5_p6 unit5_p6 release5 {62500*rscale}
Nrise5_p6 unit5_p6 unit5_p6 release5 vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Cband5_p7 p7 unit5_p7 {16.06f*cscale}
Nswitch5_p7 unit5_p7 band5 vss vss nmos_rvt l=20n nfin=32 asej={jarea(32)} adej={jarea(32)} psej={jperim(32)} pdej={jperim(32)}
Rhold5_p7 unit5_p7 release5 {62500*rscale}
Nrise5_p7 unit5_p7 unit5_p7 release5 vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Cband4_p0 p0 unit4_p0 {8.095f*cscale}
Nswitch4_p0 unit4_p0 band4 vss vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Rhold4_p0 unit4_p0 release4 {125000*rscale}
Nrise4_p0 unit4_p0 unit4_p0 release4 vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cband4_p1 p1 unit4_p1 {8.095f*cscale}
Nswitch4_p1 unit4_p1 band4 vss vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Rhold4_p1 unit4_p1 release4 {125000*rscale}
Nrise4_p1 unit4_p1 unit4_p1 release4 vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cband4_p2 p2 unit4_p2 {8.095f*cscale}
Nswitch4_p2 unit4_p2 band4 vss vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Rhold4_p2 unit4_p2 release4 {125000*rscale}
Nrise4_p2 unit4_p2 unit4_p2 release4 vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cband4_p3 p3 unit4_p3 {8.095f*cscale}
Nswitch4_p3 unit4_p3 band4 vss vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Rhold4_p3 unit4_p3 release4 {125000*rscale}
Nrise4_p3 unit4_p3 unit4_p3 release4 vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cband4_p4 p4 unit4_p4 {8.095f*cscale}
Nswitch4_p4 unit4_p4 band4 vss vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Rhold4_p4 unit4_p4 release4 {125000*rscale}
Nrise4_p4 unit4_p4 unit4_p4 release4 vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cband4_p5 p5 unit4_p5 {8.095f*cscale}
Nswitch4_p5 unit4_p5 band4 vss vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Rhold4_p5 unit4_p5 release4 {125000*rscale}
Nrise4_p5 unit4_p5 unit4_p5 release4 vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cband4_p6 p6 unit4_p6 {8.095f*cscale}
Nswitch4_p6 unit4_p6 band4 vss vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Rhold4_p6 unit4_p6 release4 {125000*rscale}
Nrise4_p6 unit4_p6 unit4_p6 release4 vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cband4_p7 p7 unit4_p7 {8.095f*cscale}
Nswitch4_p7 unit4_p7 band4 vss vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Rhold4_p7 unit4_p7 release4 {125000*rscale}
Nrise4_p7 unit4_p7 unit4_p7 release4 vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Cband3_p0 p0 unit3_p0 {4.109f*cscale}
Nswitch3_p0 unit3_p0 band3 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rhold3_p0 unit3_p0 release3 {250000*rscale}
Nrise3_p0 unit3_p0 unit3_p0 release3 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband3_p1 p1 unit3_p1 {4.109f*cscale}
Nswitch3_p1 unit3_p1 band3 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rhold3_p1 unit3_p1 release3 {250000*rscale}
Nrise3_p1 unit3_p1 unit3_p1 release3 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband3_p2 p2 unit3_p2 {4.109f*cscale}
Nswitch3_p2 unit3_p2 band3 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rhold3_p2 unit3_p2 release3 {250000*rscale}
Nrise3_p2 unit3_p2 unit3_p2 release3 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband3_p3 p3 unit3_p3 {4.109f*cscale}
Nswitch3_p3 unit3_p3 band3 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rhold3_p3 unit3_p3 release3 {250000*rscale}
Nrise3_p3 unit3_p3 unit3_p3 release3 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband3_p4 p4 unit3_p4 {4.109f*cscale}
Nswitch3_p4 unit3_p4 band3 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rhold3_p4 unit3_p4 release3 {250000*rscale}
Nrise3_p4 unit3_p4 unit3_p4 release3 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband3_p5 p5 unit3_p5 {4.109f*cscale}
Nswitch3_p5 unit3_p5 band3 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rhold3_p5 unit3_p5 release3 {250000*rscale}
Nrise3_p5 unit3_p5 unit3_p5 release3 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband3_p6 p6 unit3_p6 {4.109f*cscale}
Nswitch3_p6 unit3_p6 band3 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rhold3_p6 unit3_p6 release3 {250000*rscale}
Nrise3_p6 unit3_p6 unit3_p6 release3 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband3_p7 p7 unit3_p7 {4.109f*cscale}
Nswitch3_p7 unit3_p7 band3 vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Rhold3_p7 unit3_p7 release3 {250000*rscale}
Nrise3_p7 unit3_p7 unit3_p7 release3 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband2_p0 p0 unit2_p0 {2.128f*cscale}
Nswitch2_p0 unit2_p0 band2 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Rhold2_p0 unit2_p0 release2 {500000*rscale}
Nrise2_p0 unit2_p0 unit2_p0 release2 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband2_p1 p1 unit2_p1 {2.128f*cscale}
Nswitch2_p1 unit2_p1 band2 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Rhold2_p1 unit2_p1 release2 {500000*rscale}
Nrise2_p1 unit2_p1 unit2_p1 release2 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband2_p2 p2 unit2_p2 {2.128f*cscale}
Nswitch2_p2 unit2_p2 band2 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Rhold2_p2 unit2_p2 release2 {500000*rscale}
Nrise2_p2 unit2_p2 unit2_p2 release2 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband2_p3 p3 unit2_p3 {2.128f*cscale}
Nswitch2_p3 unit2_p3 band2 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Rhold2_p3 unit2_p3 release2 {500000*rscale}
Nrise2_p3 unit2_p3 unit2_p3 release2 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband2_p4 p4 unit2_p4 {2.128f*cscale}
Nswitch2_p4 unit2_p4 band2 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Rhold2_p4 unit2_p4 release2 {500000*rscale}
Nrise2_p4 unit2_p4 unit2_p4 release2 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband2_p5 p5 unit2_p5 {2.128f*cscale}
Nswitch2_p5 unit2_p5 band2 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Rhold2_p5 unit2_p5 release2 {500000*rscale}
Nrise2_p5 unit2_p5 unit2_p5 release2 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband2_p6 p6 unit2_p6 {2.128f*cscale}
Nswitch2_p6 unit2_p6 band2 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Rhold2_p6 unit2_p6 release2 {500000*rscale}
Nrise2_p6 unit2_p6 unit2_p6 release2 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband2_p7 p7 unit2_p7 {2.128f*cscale}
Nswitch2_p7 unit2_p7 band2 vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Rhold2_p7 unit2_p7 release2 {500000*rscale}
Nrise2_p7 unit2_p7 unit2_p7 release2 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband1_p0 p0 unit1_p0 {1.131f*cscale}
Nswitch1_p0 unit1_p0 band1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Rhold1_p0 unit1_p0 release1 {1e+06*rscale}
Nrise1_p0 unit1_p0 unit1_p0 release1 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband1_p1 p1 unit1_p1 {1.131f*cscale}
Nswitch1_p1 unit1_p1 band1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Rhold1_p1 unit1_p1 release1 {1e+06*rscale}
Nrise1_p1 unit1_p1 unit1_p1 release1 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband1_p2 p2 unit1_p2 {1.131f*cscale}
Nswitch1_p2 unit1_p2 band1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Rhold1_p2 unit1_p2 release1 {1e+06*rscale}
Nrise1_p2 unit1_p2 unit1_p2 release1 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband1_p3 p3 unit1_p3 {1.131f*cscale}
Nswitch1_p3 unit1_p3 band1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Rhold1_p3 unit1_p3 release1 {1e+06*rscale}
Nrise1_p3 unit1_p3 unit1_p3 release1 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband1_p4 p4 unit1_p4 {1.131f*cscale}
Nswitch1_p4 unit1_p4 band1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Rhold1_p4 unit1_p4 release1 {1e+06*rscale}
Nrise1_p4 unit1_p4 unit1_p4 release1 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband1_p5 p5 unit1_p5 {1.131f*cscale}
Nswitch1_p5 unit1_p5 band1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Rhold1_p5 unit1_p5 release1 {1e+06*rscale}
Nrise1_p5 unit1_p5 unit1_p5 release1 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband1_p6 p6 unit1_p6 {1.131f*cscale}
Nswitch1_p6 unit1_p6 band1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Rhold1_p6 unit1_p6 release1 {1e+06*rscale}
Nrise1_p6 unit1_p6 unit1_p6 release1 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband1_p7 p7 unit1_p7 {1.131f*cscale}
Nswitch1_p7 unit1_p7 band1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Rhold1_p7 unit1_p7 release1 {1e+06*rscale}
Nrise1_p7 unit1_p7 unit1_p7 release1 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband0_p0 p0 unit0_p0 {0.6244f*cscale}
Nswitch0_p0 unit0_p0 band0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Rhold0_p0 unit0_p0 release0 {2e+06*rscale}
Nrise0_p0 unit0_p0 unit0_p0 release0 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband0_p1 p1 unit0_p1 {0.6244f*cscale}
Nswitch0_p1 unit0_p1 band0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Rhold0_p1 unit0_p1 release0 {2e+06*rscale}
Nrise0_p1 unit0_p1 unit0_p1 release0 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband0_p2 p2 unit0_p2 {0.6244f*cscale}
Nswitch0_p2 unit0_p2 band0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Rhold0_p2 unit0_p2 release0 {2e+06*rscale}
Nrise0_p2 unit0_p2 unit0_p2 release0 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband0_p3 p3 unit0_p3 {0.6244f*cscale}
Nswitch0_p3 unit0_p3 band0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Rhold0_p3 unit0_p3 release0 {2e+06*rscale}
Nrise0_p3 unit0_p3 unit0_p3 release0 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband0_p4 p4 unit0_p4 {0.6244f*cscale}
Nswitch0_p4 unit0_p4 band0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Rhold0_p4 unit0_p4 release0 {2e+06*rscale}
Nrise0_p4 unit0_p4 unit0_p4 release0 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband0_p5 p5 unit0_p5 {0.6244f*cscale}
Nswitch0_p5 unit0_p5 band0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Rhold0_p5 unit0_p5 release0 {2e+06*rscale}
Nrise0_p5 unit0_p5 unit0_p5 release0 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband0_p6 p6 unit0_p6 {0.6244f*cscale}
Nswitch0_p6 unit0_p6 band0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Rhold0_p6 unit0_p6 release0 {2e+06*rscale}
Nrise0_p6 unit0_p6 unit0_p6 release0 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Cband0_p7 p7 unit0_p7 {0.6244f*cscale}
Nswitch0_p7 unit0_p7 band0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Rhold0_p7 unit0_p7 release0 {2e+06*rscale}
Nrise0_p7 unit0_p7 unit0_p7 release0 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* wire loads
Cw_tail tail vss {cwire}
Cw_stack_low stack_low vss {cwire}
Cw_degen degen vss {cwire}
Cw_stack_mid stack_mid vss {cwire}
Cw_stack_high stack_high vss {cwire}
Cw_stage0n stage0n vss {cwire}
Cw_stage0p stage0p vss {cwire}
Cw_stage1n stage1n vss {cwire}
Cw_stage1p stage1p vss {cwire}
Cw_stage2n stage2n vss {cwire}
Cw_stage2p stage2p vss {cwire}
Cw_stage3n stage3n vss {cwire}
Cw_stage3p stage3p vss {cwire}
Cw_stage4n stage4n vss {cwire}
Cw_stage4p stage4p vss {cwire}
Cw_stage5n stage5n vss {cwire}
Cw_stage5p stage5p vss {cwire}
Cw_stage6n stage6n vss {cwire}
Cw_stage6p stage6p vss {cwire}
Cw_stage7n stage7n vss {cwire}
Cw_stage7p stage7p vss {cwire}
Cw_release6 release6 vss {cwire}
Cw_release5 release5 vss {cwire}
Cw_release4 release4 vss {cwire}
Cw_release3 release3 vss {cwire}
Cw_release2 release2 vss {cwire}
Cw_release1 release1 vss {cwire}
Cw_release0 release0 vss {cwire}
Cw_unit6_p0 unit6_p0 vss {cwire}
Cw_unit6_p1 unit6_p1 vss {cwire}
Cw_unit6_p2 unit6_p2 vss {cwire}
Cw_unit6_p3 unit6_p3 vss {cwire}
Cw_unit6_p4 unit6_p4 vss {cwire}
Cw_unit6_p5 unit6_p5 vss {cwire}
Cw_unit6_p6 unit6_p6 vss {cwire}
Cw_unit6_p7 unit6_p7 vss {cwire}
Cw_unit5_p0 unit5_p0 vss {cwire}
Cw_unit5_p1 unit5_p1 vss {cwire}
Cw_unit5_p2 unit5_p2 vss {cwire}
Cw_unit5_p3 unit5_p3 vss {cwire}
Cw_unit5_p4 unit5_p4 vss {cwire}
Cw_unit5_p5 unit5_p5 vss {cwire}
Cw_unit5_p6 unit5_p6 vss {cwire}
Cw_unit5_p7 unit5_p7 vss {cwire}
Cw_unit4_p0 unit4_p0 vss {cwire}
Cw_unit4_p1 unit4_p1 vss {cwire}
Cw_unit4_p2 unit4_p2 vss {cwire}
Cw_unit4_p3 unit4_p3 vss {cwire}
Cw_unit4_p4 unit4_p4 vss {cwire}
Cw_unit4_p5 unit4_p5 vss {cwire}
Cw_unit4_p6 unit4_p6 vss {cwire}
Cw_unit4_p7 unit4_p7 vss {cwire}
Cw_unit3_p0 unit3_p0 vss {cwire}
Cw_unit3_p1 unit3_p1 vss {cwire}
Cw_unit3_p2 unit3_p2 vss {cwire}
Cw_unit3_p3 unit3_p3 vss {cwire}
Cw_unit3_p4 unit3_p4 vss {cwire}
Cw_unit3_p5 unit3_p5 vss {cwire}
Cw_unit3_p6 unit3_p6 vss {cwire}
Cw_unit3_p7 unit3_p7 vss {cwire}
Cw_unit2_p0 unit2_p0 vss {cwire}
Cw_unit2_p1 unit2_p1 vss {cwire}
Cw_unit2_p2 unit2_p2 vss {cwire}
Cw_unit2_p3 unit2_p3 vss {cwire}
Cw_unit2_p4 unit2_p4 vss {cwire}
Cw_unit2_p5 unit2_p5 vss {cwire}
Cw_unit2_p6 unit2_p6 vss {cwire}
Cw_unit2_p7 unit2_p7 vss {cwire}
Cw_unit1_p0 unit1_p0 vss {cwire}
Cw_unit1_p1 unit1_p1 vss {cwire}
Cw_unit1_p2 unit1_p2 vss {cwire}
Cw_unit1_p3 unit1_p3 vss {cwire}
Cw_unit1_p4 unit1_p4 vss {cwire}
Cw_unit1_p5 unit1_p5 vss {cwire}
Cw_unit1_p6 unit1_p6 vss {cwire}
Cw_unit1_p7 unit1_p7 vss {cwire}
Cw_unit0_p0 unit0_p0 vss {cwire}
Cw_unit0_p1 unit0_p1 vss {cwire}
Cw_unit0_p2 unit0_p2 vss {cwire}
Cw_unit0_p3 unit0_p3 vss {cwire}
Cw_unit0_p4 unit0_p4 vss {cwire}
Cw_unit0_p5 unit0_p5 vss {cwire}
Cw_unit0_p6 unit0_p6 vss {cwire}
Cw_unit0_p7 unit0_p7 vss {cwire}
.ends ring
