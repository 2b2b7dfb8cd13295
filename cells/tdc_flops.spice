.subckt tdc_flops vdd vss tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0 ref_clk tdc_en
+ phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0

* clock gate
Ngate_pa sense_clock_b ref_clk vdd vdd pmos_rvt l=20n nfin=2
Ngate_pb sense_clock_b tdc_en vdd vdd pmos_rvt l=20n nfin=2
Ngate_na sense_clock_b ref_clk gate_stack vss nmos_rvt l=20n nfin=2
Ngate_nb gate_stack tdc_en vss vss nmos_rvt l=20n nfin=2
* 8 fins: about 10 ps edge into four sense amplifiers
Nclock_driver_p sense_clock sense_clock_b vdd vdd pmos_rvt l=20n nfin=8
Nclock_driver_n sense_clock sense_clock_b vss vss nmos_rvt l=20n nfin=6

* sense amplifiers
* each pair compares tdc_k with its complement tdc_k+4, so phase_k+4 is always the inverse of phase_k
* 4 fins tail, 3 fins input: decides a 1 ps input offset in about 15 ps at ss
Ntail0 tail0 sense_clock vss vss nmos_rvt l=20n nfin=4
Ninput0_p drain0_p tdc0 tail0 vss nmos_rvt l=20n nfin=3
Ninput0_n drain0_n tdc4 tail0 vss nmos_rvt l=20n nfin=3
Ncross0_np decide0_p decide0_n drain0_p vss nmos_rvt l=20n nfin=2
Ncross0_nn decide0_n decide0_p drain0_n vss nmos_rvt l=20n nfin=2
Ncross0_pp decide0_p decide0_n vdd vdd pmos_rvt l=20n nfin=2
Ncross0_pn decide0_n decide0_p vdd vdd pmos_rvt l=20n nfin=2
Nreset0_op decide0_p sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset0_on decide0_n sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset0_dp drain0_p sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset0_dn drain0_n sense_clock vdd vdd pmos_rvt l=20n nfin=1

Ntail1 tail1 sense_clock vss vss nmos_rvt l=20n nfin=4
Ninput1_p drain1_p tdc1 tail1 vss nmos_rvt l=20n nfin=3
Ninput1_n drain1_n tdc5 tail1 vss nmos_rvt l=20n nfin=3
Ncross1_np decide1_p decide1_n drain1_p vss nmos_rvt l=20n nfin=2
Ncross1_nn decide1_n decide1_p drain1_n vss nmos_rvt l=20n nfin=2
Ncross1_pp decide1_p decide1_n vdd vdd pmos_rvt l=20n nfin=2
Ncross1_pn decide1_n decide1_p vdd vdd pmos_rvt l=20n nfin=2
Nreset1_op decide1_p sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset1_on decide1_n sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset1_dp drain1_p sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset1_dn drain1_n sense_clock vdd vdd pmos_rvt l=20n nfin=1

Ntail2 tail2 sense_clock vss vss nmos_rvt l=20n nfin=4
Ninput2_p drain2_p tdc2 tail2 vss nmos_rvt l=20n nfin=3
Ninput2_n drain2_n tdc6 tail2 vss nmos_rvt l=20n nfin=3
Ncross2_np decide2_p decide2_n drain2_p vss nmos_rvt l=20n nfin=2
Ncross2_nn decide2_n decide2_p drain2_n vss nmos_rvt l=20n nfin=2
Ncross2_pp decide2_p decide2_n vdd vdd pmos_rvt l=20n nfin=2
Ncross2_pn decide2_n decide2_p vdd vdd pmos_rvt l=20n nfin=2
Nreset2_op decide2_p sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset2_on decide2_n sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset2_dp drain2_p sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset2_dn drain2_n sense_clock vdd vdd pmos_rvt l=20n nfin=1

Ntail3 tail3 sense_clock vss vss nmos_rvt l=20n nfin=4
Ninput3_p drain3_p tdc3 tail3 vss nmos_rvt l=20n nfin=3
Ninput3_n drain3_n tdc7 tail3 vss nmos_rvt l=20n nfin=3
Ncross3_np decide3_p decide3_n drain3_p vss nmos_rvt l=20n nfin=2
Ncross3_nn decide3_n decide3_p drain3_n vss nmos_rvt l=20n nfin=2
Ncross3_pp decide3_p decide3_n vdd vdd pmos_rvt l=20n nfin=2
Ncross3_pn decide3_n decide3_p vdd vdd pmos_rvt l=20n nfin=2
Nreset3_op decide3_p sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset3_on decide3_n sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset3_dp drain3_p sense_clock vdd vdd pmos_rvt l=20n nfin=1
Nreset3_dn drain3_n sense_clock vdd vdd pmos_rvt l=20n nfin=1

* output latches
Nhold0_p_pa phase0 decide0_p vdd vdd pmos_rvt l=20n nfin=2
Nhold0_p_pb phase0 phase4 vdd vdd pmos_rvt l=20n nfin=2
Nhold0_p_na phase0 decide0_p hold0_p_stack vss nmos_rvt l=20n nfin=2
Nhold0_p_nb hold0_p_stack phase4 vss vss nmos_rvt l=20n nfin=2
Nhold0_n_pa phase4 decide0_n vdd vdd pmos_rvt l=20n nfin=2
Nhold0_n_pb phase4 phase0 vdd vdd pmos_rvt l=20n nfin=2
Nhold0_n_na phase4 decide0_n hold0_n_stack vss nmos_rvt l=20n nfin=2
Nhold0_n_nb hold0_n_stack phase0 vss vss nmos_rvt l=20n nfin=2
Nhold1_p_pa phase1 decide1_p vdd vdd pmos_rvt l=20n nfin=2
Nhold1_p_pb phase1 phase5 vdd vdd pmos_rvt l=20n nfin=2
Nhold1_p_na phase1 decide1_p hold1_p_stack vss nmos_rvt l=20n nfin=2
Nhold1_p_nb hold1_p_stack phase5 vss vss nmos_rvt l=20n nfin=2
Nhold1_n_pa phase5 decide1_n vdd vdd pmos_rvt l=20n nfin=2
Nhold1_n_pb phase5 phase1 vdd vdd pmos_rvt l=20n nfin=2
Nhold1_n_na phase5 decide1_n hold1_n_stack vss nmos_rvt l=20n nfin=2
Nhold1_n_nb hold1_n_stack phase1 vss vss nmos_rvt l=20n nfin=2
Nhold2_p_pa phase2 decide2_p vdd vdd pmos_rvt l=20n nfin=2
Nhold2_p_pb phase2 phase6 vdd vdd pmos_rvt l=20n nfin=2
Nhold2_p_na phase2 decide2_p hold2_p_stack vss nmos_rvt l=20n nfin=2
Nhold2_p_nb hold2_p_stack phase6 vss vss nmos_rvt l=20n nfin=2
Nhold2_n_pa phase6 decide2_n vdd vdd pmos_rvt l=20n nfin=2
Nhold2_n_pb phase6 phase2 vdd vdd pmos_rvt l=20n nfin=2
Nhold2_n_na phase6 decide2_n hold2_n_stack vss nmos_rvt l=20n nfin=2
Nhold2_n_nb hold2_n_stack phase2 vss vss nmos_rvt l=20n nfin=2
Nhold3_p_pa phase3 decide3_p vdd vdd pmos_rvt l=20n nfin=2
Nhold3_p_pb phase3 phase7 vdd vdd pmos_rvt l=20n nfin=2
Nhold3_p_na phase3 decide3_p hold3_p_stack vss nmos_rvt l=20n nfin=2
Nhold3_p_nb hold3_p_stack phase7 vss vss nmos_rvt l=20n nfin=2
Nhold3_n_pa phase7 decide3_n vdd vdd pmos_rvt l=20n nfin=2
Nhold3_n_pb phase7 phase3 vdd vdd pmos_rvt l=20n nfin=2
Nhold3_n_na phase7 decide3_n hold3_n_stack vss nmos_rvt l=20n nfin=2
Nhold3_n_nb hold3_n_stack phase3 vss vss nmos_rvt l=20n nfin=2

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
Cw_hold0_n_stack hold0_n_stack vss {cwire}
Cw_hold1_p_stack hold1_p_stack vss {cwire}
Cw_hold1_n_stack hold1_n_stack vss {cwire}
Cw_hold2_p_stack hold2_p_stack vss {cwire}
Cw_hold2_n_stack hold2_n_stack vss {cwire}
Cw_hold3_p_stack hold3_p_stack vss {cwire}
Cw_hold3_n_stack hold3_n_stack vss {cwire}
.ends tdc_flops
