.subckt tdc_flops vdd vss tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0 ref_clk tdc_en
+ phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0

* clock gate
Ngate_ref_clk_p sense_clock_b ref_clk vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngate_tdc_en_p sense_clock_b tdc_en vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngate_ref_clk_n sense_clock_b ref_clk gate_stack vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ngate_tdc_en_n gate_stack tdc_en vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* 8 fins: 16 fins of tails and 16 of precharge switches
Nclock_driver_p sense_clock sense_clock_b vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nclock_driver_n sense_clock sense_clock_b vss vss nmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}

* sense amplifiers
* each compares tdc_k with its complement tdc_k+4 at their crossing, so phase_k+4 is always the inverse of phase_k
* 3 fins input on 4 fins tail: phase outputs settle within 170 ps of the reference at ss
Ntail0 tail0 sense_clock vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninput0_p drain0_p tdc0 tail0 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Ninput0_n drain0_n tdc4 tail0 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Ncross0_p_n decide0_p decide0_n drain0_p vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross0_n_n decide0_n decide0_p drain0_n vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross0_p_p decide0_p decide0_n vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross0_n_p decide0_n decide0_p vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nprecharge0_decide_p decide0_p sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge0_decide_n decide0_n sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge0_drain_p drain0_p sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge0_drain_n drain0_n sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

Ntail1 tail1 sense_clock vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninput1_p drain1_p tdc1 tail1 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Ninput1_n drain1_n tdc5 tail1 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Ncross1_p_n decide1_p decide1_n drain1_p vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross1_n_n decide1_n decide1_p drain1_n vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross1_p_p decide1_p decide1_n vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross1_n_p decide1_n decide1_p vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nprecharge1_decide_p decide1_p sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge1_decide_n decide1_n sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge1_drain_p drain1_p sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge1_drain_n drain1_n sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

Ntail2 tail2 sense_clock vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninput2_p drain2_p tdc2 tail2 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Ninput2_n drain2_n tdc6 tail2 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Ncross2_p_n decide2_p decide2_n drain2_p vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross2_n_n decide2_n decide2_p drain2_n vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross2_p_p decide2_p decide2_n vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross2_n_p decide2_n decide2_p vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nprecharge2_decide_p decide2_p sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge2_decide_n decide2_n sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge2_drain_p drain2_p sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge2_drain_n drain2_n sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

Ntail3 tail3 sense_clock vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ninput3_p drain3_p tdc3 tail3 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Ninput3_n drain3_n tdc7 tail3 vss nmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Ncross3_p_n decide3_p decide3_n drain3_p vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross3_n_n decide3_n decide3_p drain3_n vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross3_p_p decide3_p decide3_n vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncross3_n_p decide3_n decide3_p vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nprecharge3_decide_p decide3_p sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge3_decide_n decide3_n sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge3_drain_p drain3_p sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nprecharge3_drain_n drain3_n sense_clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* output latches
* eighths of a cycle since the tdc0 rise: the ones in phase3..1 while phase0 is high, seven less them while it is low
* tdc_en low sets phase3..0 and clears phase7..4, so the powered-down state is unique
* 2 fins: each drives a port and the other half
Nhold0_p_decide0_p_p phase0 decide0_p vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_p_phase4_p phase0 phase4 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_p_tdc_en_p phase0 tdc_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold0_p_decide0_p_n phase0 decide0_p hold0_p_stack vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_p_phase4_n hold0_p_stack phase4 hold0_p_stack2 vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_p_tdc_en_n hold0_p_stack2 tdc_en vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_n_decide0_n_p phase4 decide0_n vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_n_phase0_p phase4 phase0 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_n_decide0_n_n phase4 decide0_n hold0_n_stack vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_n_phase0_n hold0_n_stack phase0 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_p_decide1_p_p phase1 decide1_p vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_p_phase5_p phase1 phase5 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_p_tdc_en_p phase1 tdc_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold1_p_decide1_p_n phase1 decide1_p hold1_p_stack vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_p_phase5_n hold1_p_stack phase5 hold1_p_stack2 vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_p_tdc_en_n hold1_p_stack2 tdc_en vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_n_decide1_n_p phase5 decide1_n vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_n_phase1_p phase5 phase1 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_n_decide1_n_n phase5 decide1_n hold1_n_stack vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_n_phase1_n hold1_n_stack phase1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_p_decide2_p_p phase2 decide2_p vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_p_phase6_p phase2 phase6 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_p_tdc_en_p phase2 tdc_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold2_p_decide2_p_n phase2 decide2_p hold2_p_stack vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_p_phase6_n hold2_p_stack phase6 hold2_p_stack2 vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_p_tdc_en_n hold2_p_stack2 tdc_en vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_n_decide2_n_p phase6 decide2_n vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_n_phase2_p phase6 phase2 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_n_decide2_n_n phase6 decide2_n hold2_n_stack vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_n_phase2_n hold2_n_stack phase2 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_p_decide3_p_p phase3 decide3_p vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_p_phase7_p phase3 phase7 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_p_tdc_en_p phase3 tdc_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold3_p_decide3_p_n phase3 decide3_p hold3_p_stack vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_p_phase7_n hold3_p_stack phase7 hold3_p_stack2 vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_p_tdc_en_n hold3_p_stack2 tdc_en vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_n_decide3_n_p phase7 decide3_n vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_n_phase3_p phase7 phase3 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_n_decide3_n_n phase7 decide3_n hold3_n_stack vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_n_phase3_n hold3_n_stack phase3 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* wire loads
Cw_sense_clock_b sense_clock_b vss {cwire}
Cw_gate_stack gate_stack vss {cwire}
Cw_sense_clock sense_clock vss {cwire}
Cw_tail0 tail0 vss {cwire}
Cw_drain0_p drain0_p vss {cwire}
Cw_drain0_n drain0_n vss {cwire}
Cw_decide0_p decide0_p vss {cwire}
Cw_decide0_n decide0_n vss {cwire}
Cw_tail1 tail1 vss {cwire}
Cw_drain1_p drain1_p vss {cwire}
Cw_drain1_n drain1_n vss {cwire}
Cw_decide1_p decide1_p vss {cwire}
Cw_decide1_n decide1_n vss {cwire}
Cw_tail2 tail2 vss {cwire}
Cw_drain2_p drain2_p vss {cwire}
Cw_drain2_n drain2_n vss {cwire}
Cw_decide2_p decide2_p vss {cwire}
Cw_decide2_n decide2_n vss {cwire}
Cw_tail3 tail3 vss {cwire}
Cw_drain3_p drain3_p vss {cwire}
Cw_drain3_n drain3_n vss {cwire}
Cw_decide3_p decide3_p vss {cwire}
Cw_decide3_n decide3_n vss {cwire}
Cw_hold0_p_stack hold0_p_stack vss {cwire}
Cw_hold0_p_stack2 hold0_p_stack2 vss {cwire}
Cw_hold0_n_stack hold0_n_stack vss {cwire}
Cw_hold1_p_stack hold1_p_stack vss {cwire}
Cw_hold1_p_stack2 hold1_p_stack2 vss {cwire}
Cw_hold1_n_stack hold1_n_stack vss {cwire}
Cw_hold2_p_stack hold2_p_stack vss {cwire}
Cw_hold2_p_stack2 hold2_p_stack2 vss {cwire}
Cw_hold2_n_stack hold2_n_stack vss {cwire}
Cw_hold3_p_stack hold3_p_stack vss {cwire}
Cw_hold3_p_stack2 hold3_p_stack2 vss {cwire}
Cw_hold3_n_stack hold3_n_stack vss {cwire}
.ends tdc_flops
