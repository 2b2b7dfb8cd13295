.subckt tspc_counter vdd vss tdc0 ref_clk cnt_en
+ count7 count6 count5 count4 count3 count2 count1 count0

* enable
Nenable_p enable_b cnt_en vdd vdd pmos_rvt l=20n nfin=1
Nenable_n enable_b cnt_en vss vss nmos_rvt l=20n nfin=1

* ring clocks
Nrise_gate_pa rise_gated tdc0 vdd vdd pmos_rvt l=20n nfin=2
Nrise_gate_pb rise_gated cnt_en vdd vdd pmos_rvt l=20n nfin=2
Nrise_gate_na rise_gated tdc0 rise_gate_stack vss nmos_rvt l=20n nfin=2
Nrise_gate_nb rise_gate_stack cnt_en vss vss nmos_rvt l=20n nfin=2
* 4 fins: eight flops on each rising clock phase
Nrise_driver_p rise rise_gated vdd vdd pmos_rvt l=20n nfin=4
Nrise_driver_n rise rise_gated vss vss nmos_rvt l=20n nfin=4
Nrise_b_driver_p rise_b rise vdd vdd pmos_rvt l=20n nfin=4
Nrise_b_driver_n rise_b rise vss vss nmos_rvt l=20n nfin=4
Nfall_gate_pa fall_gate_stack tdc0 vdd vdd pmos_rvt l=20n nfin=2
Nfall_gate_pb fall enable_b fall_gate_stack vdd pmos_rvt l=20n nfin=2
Nfall_gate_na fall tdc0 vss vss nmos_rvt l=20n nfin=1
Nfall_gate_nb fall enable_b vss vss nmos_rvt l=20n nfin=1
Nfall_b_driver_p fall_b fall vdd vdd pmos_rvt l=20n nfin=1
Nfall_b_driver_n fall_b fall vss vss nmos_rvt l=20n nfin=1

* reference
Nref_gate_pa ref_b ref_clk vdd vdd pmos_rvt l=20n nfin=1
Nref_gate_pb ref_b cnt_en vdd vdd pmos_rvt l=20n nfin=1
Nref_gate_na ref_b ref_clk ref_gate_stack vss nmos_rvt l=20n nfin=1
Nref_gate_nb ref_gate_stack cnt_en vss vss nmos_rvt l=20n nfin=1
Nref_delay_p ref_delayed ref_b vdd vdd pmos_rvt l=20n nfin=1
Nref_delay_n ref_delayed ref_b vss vss nmos_rvt l=20n nfin=1
Nref_late_p ref_late_b ref_delayed vdd vdd pmos_rvt l=20n nfin=1
Nref_late_n ref_late_b ref_delayed vss vss nmos_rvt l=20n nfin=1

* state register
Nstate0_mpd state0_mp feedback vdd vdd pmos_rvt l=20n nfin=1
Nstate0_mpc state0_master rise state0_mp vdd pmos_rvt l=20n nfin=1
Nstate0_mnc state0_master rise_b state0_mn vss nmos_rvt l=20n nfin=1
Nstate0_mnd state0_mn feedback vss vss nmos_rvt l=20n nfin=1
Nstate0_spd state0_sp state0_master vdd vdd pmos_rvt l=20n nfin=1
Nstate0_spc state0_slave rise_b state0_sp vdd pmos_rvt l=20n nfin=1
Nstate0_snc state0_slave rise state0_sn vss nmos_rvt l=20n nfin=1
Nstate0_snd state0_sn state0_master vss vss nmos_rvt l=20n nfin=1
Nstate0_op state0 state0_slave vdd vdd pmos_rvt l=20n nfin=1
Nstate0_on state0 state0_slave vss vss nmos_rvt l=20n nfin=1
Nstate0_kpd state0_kp state0 vdd vdd pmos_rvt l=20n nfin=1
Nstate0_kpc state0_slave rise state0_kp vdd pmos_rvt l=20n nfin=1
Nstate0_knc state0_slave rise_b state0_kn vss nmos_rvt l=20n nfin=1
Nstate0_knd state0_kn state0 vss vss nmos_rvt l=20n nfin=1
Nstate0_clear state0_slave cnt_en vdd vdd pmos_rvt l=20n nfin=1
Nstate1_mpd state1_mp state0 vdd vdd pmos_rvt l=20n nfin=1
Nstate1_mpc state1_master rise state1_mp vdd pmos_rvt l=20n nfin=1
Nstate1_mnc state1_master rise_b state1_mn vss nmos_rvt l=20n nfin=1
Nstate1_mnd state1_mn state0 vss vss nmos_rvt l=20n nfin=1
Nstate1_spd state1_sp state1_master vdd vdd pmos_rvt l=20n nfin=1
Nstate1_spc state1_slave rise_b state1_sp vdd pmos_rvt l=20n nfin=1
Nstate1_snc state1_slave rise state1_sn vss nmos_rvt l=20n nfin=1
Nstate1_snd state1_sn state1_master vss vss nmos_rvt l=20n nfin=1
Nstate1_op state1 state1_slave vdd vdd pmos_rvt l=20n nfin=1
Nstate1_on state1 state1_slave vss vss nmos_rvt l=20n nfin=1
Nstate1_kpd state1_kp state1 vdd vdd pmos_rvt l=20n nfin=1
Nstate1_kpc state1_slave rise state1_kp vdd pmos_rvt l=20n nfin=1
Nstate1_knc state1_slave rise_b state1_kn vss nmos_rvt l=20n nfin=1
Nstate1_knd state1_kn state1 vss vss nmos_rvt l=20n nfin=1
Nstate1_clear state1_slave cnt_en vdd vdd pmos_rvt l=20n nfin=1
Nstate2_mpd state2_mp state1 vdd vdd pmos_rvt l=20n nfin=1
Nstate2_mpc state2_master rise state2_mp vdd pmos_rvt l=20n nfin=1
Nstate2_mnc state2_master rise_b state2_mn vss nmos_rvt l=20n nfin=1
Nstate2_mnd state2_mn state1 vss vss nmos_rvt l=20n nfin=1
Nstate2_spd state2_sp state2_master vdd vdd pmos_rvt l=20n nfin=1
Nstate2_spc state2_slave rise_b state2_sp vdd pmos_rvt l=20n nfin=1
Nstate2_snc state2_slave rise state2_sn vss nmos_rvt l=20n nfin=1
Nstate2_snd state2_sn state2_master vss vss nmos_rvt l=20n nfin=1
Nstate2_op state2 state2_slave vdd vdd pmos_rvt l=20n nfin=1
Nstate2_on state2 state2_slave vss vss nmos_rvt l=20n nfin=1
Nstate2_kpd state2_kp state2 vdd vdd pmos_rvt l=20n nfin=1
Nstate2_kpc state2_slave rise state2_kp vdd pmos_rvt l=20n nfin=1
Nstate2_knc state2_slave rise_b state2_kn vss nmos_rvt l=20n nfin=1
Nstate2_knd state2_kn state2 vss vss nmos_rvt l=20n nfin=1
Nstate2_clear state2_slave cnt_en vdd vdd pmos_rvt l=20n nfin=1
Nstate3_mpd state3_mp state2 vdd vdd pmos_rvt l=20n nfin=1
Nstate3_mpc state3_master rise state3_mp vdd pmos_rvt l=20n nfin=1
Nstate3_mnc state3_master rise_b state3_mn vss nmos_rvt l=20n nfin=1
Nstate3_mnd state3_mn state2 vss vss nmos_rvt l=20n nfin=1
Nstate3_spd state3_sp state3_master vdd vdd pmos_rvt l=20n nfin=1
Nstate3_spc state3_slave rise_b state3_sp vdd pmos_rvt l=20n nfin=1
Nstate3_snc state3_slave rise state3_sn vss nmos_rvt l=20n nfin=1
Nstate3_snd state3_sn state3_master vss vss nmos_rvt l=20n nfin=1
Nstate3_op state3 state3_slave vdd vdd pmos_rvt l=20n nfin=1
Nstate3_on state3 state3_slave vss vss nmos_rvt l=20n nfin=1
Nstate3_kpd state3_kp state3 vdd vdd pmos_rvt l=20n nfin=1
Nstate3_kpc state3_slave rise state3_kp vdd pmos_rvt l=20n nfin=1
Nstate3_knc state3_slave rise_b state3_kn vss nmos_rvt l=20n nfin=1
Nstate3_knd state3_kn state3 vss vss nmos_rvt l=20n nfin=1
Nstate3_clear state3_slave cnt_en vdd vdd pmos_rvt l=20n nfin=1
Nstate4_mpd state4_mp state3 vdd vdd pmos_rvt l=20n nfin=1
Nstate4_mpc state4_master rise state4_mp vdd pmos_rvt l=20n nfin=1
Nstate4_mnc state4_master rise_b state4_mn vss nmos_rvt l=20n nfin=1
Nstate4_mnd state4_mn state3 vss vss nmos_rvt l=20n nfin=1
Nstate4_spd state4_sp state4_master vdd vdd pmos_rvt l=20n nfin=1
Nstate4_spc state4_slave rise_b state4_sp vdd pmos_rvt l=20n nfin=1
Nstate4_snc state4_slave rise state4_sn vss nmos_rvt l=20n nfin=1
Nstate4_snd state4_sn state4_master vss vss nmos_rvt l=20n nfin=1
Nstate4_op state4 state4_slave vdd vdd pmos_rvt l=20n nfin=1
Nstate4_on state4 state4_slave vss vss nmos_rvt l=20n nfin=1
Nstate4_kpd state4_kp state4 vdd vdd pmos_rvt l=20n nfin=1
Nstate4_kpc state4_slave rise state4_kp vdd pmos_rvt l=20n nfin=1
Nstate4_knc state4_slave rise_b state4_kn vss nmos_rvt l=20n nfin=1
Nstate4_knd state4_kn state4 vss vss nmos_rvt l=20n nfin=1
Nstate4_clear state4_slave cnt_en vdd vdd pmos_rvt l=20n nfin=1
Nstate5_mpd state5_mp state4 vdd vdd pmos_rvt l=20n nfin=1
Nstate5_mpc state5_master rise state5_mp vdd pmos_rvt l=20n nfin=1
Nstate5_mnc state5_master rise_b state5_mn vss nmos_rvt l=20n nfin=1
Nstate5_mnd state5_mn state4 vss vss nmos_rvt l=20n nfin=1
Nstate5_spd state5_sp state5_master vdd vdd pmos_rvt l=20n nfin=1
Nstate5_spc state5_slave rise_b state5_sp vdd pmos_rvt l=20n nfin=1
Nstate5_snc state5_slave rise state5_sn vss nmos_rvt l=20n nfin=1
Nstate5_snd state5_sn state5_master vss vss nmos_rvt l=20n nfin=1
Nstate5_op state5 state5_slave vdd vdd pmos_rvt l=20n nfin=1
Nstate5_on state5 state5_slave vss vss nmos_rvt l=20n nfin=1
Nstate5_kpd state5_kp state5 vdd vdd pmos_rvt l=20n nfin=1
Nstate5_kpc state5_slave rise state5_kp vdd pmos_rvt l=20n nfin=1
Nstate5_knc state5_slave rise_b state5_kn vss nmos_rvt l=20n nfin=1
Nstate5_knd state5_kn state5 vss vss nmos_rvt l=20n nfin=1
Nstate5_clear state5_slave cnt_en vdd vdd pmos_rvt l=20n nfin=1
Nstate6_mpd state6_mp state5 vdd vdd pmos_rvt l=20n nfin=1
Nstate6_mpc state6_master rise state6_mp vdd pmos_rvt l=20n nfin=1
Nstate6_mnc state6_master rise_b state6_mn vss nmos_rvt l=20n nfin=1
Nstate6_mnd state6_mn state5 vss vss nmos_rvt l=20n nfin=1
Nstate6_spd state6_sp state6_master vdd vdd pmos_rvt l=20n nfin=1
Nstate6_spc state6_slave rise_b state6_sp vdd pmos_rvt l=20n nfin=1
Nstate6_snc state6_slave rise state6_sn vss nmos_rvt l=20n nfin=1
Nstate6_snd state6_sn state6_master vss vss nmos_rvt l=20n nfin=1
Nstate6_op state6 state6_slave vdd vdd pmos_rvt l=20n nfin=1
Nstate6_on state6 state6_slave vss vss nmos_rvt l=20n nfin=1
Nstate6_kpd state6_kp state6 vdd vdd pmos_rvt l=20n nfin=1
Nstate6_kpc state6_slave rise state6_kp vdd pmos_rvt l=20n nfin=1
Nstate6_knc state6_slave rise_b state6_kn vss nmos_rvt l=20n nfin=1
Nstate6_knd state6_kn state6 vss vss nmos_rvt l=20n nfin=1
Nstate6_clear state6_slave cnt_en vdd vdd pmos_rvt l=20n nfin=1

* feedback
Nselect_n feedback state5 state6 vss nmos_rvt l=20n nfin=1
Nselect_p feedback state5_slave state6 vdd pmos_rvt l=20n nfin=1
Nselect_b_n feedback state5_slave state6_slave vss nmos_rvt l=20n nfin=1
Nselect_b_p feedback state5 state6_slave vdd pmos_rvt l=20n nfin=1

* reference synchronisers
Nsync_fall_mpd sync_fall_mp ref_late_b vdd vdd pmos_rvt l=20n nfin=1
Nsync_fall_mpc sync_fall_master fall sync_fall_mp vdd pmos_rvt l=20n nfin=1
Nsync_fall_mnc sync_fall_master fall_b sync_fall_mn vss nmos_rvt l=20n nfin=1
Nsync_fall_mnd sync_fall_mn ref_late_b vss vss nmos_rvt l=20n nfin=1
Nsync_fall_spd sync_fall_sp sync_fall_master vdd vdd pmos_rvt l=20n nfin=1
Nsync_fall_spc sync_fall_slave fall_b sync_fall_sp vdd pmos_rvt l=20n nfin=1
Nsync_fall_snc sync_fall_slave fall sync_fall_sn vss nmos_rvt l=20n nfin=1
Nsync_fall_snd sync_fall_sn sync_fall_master vss vss nmos_rvt l=20n nfin=1
Nsync_fall_op seen_fall sync_fall_slave vdd vdd pmos_rvt l=20n nfin=1
Nsync_fall_on seen_fall sync_fall_slave vss vss nmos_rvt l=20n nfin=1
Nsync_fall_kpd sync_fall_kp seen_fall vdd vdd pmos_rvt l=20n nfin=1
Nsync_fall_kpc sync_fall_slave fall sync_fall_kp vdd pmos_rvt l=20n nfin=1
Nsync_fall_knc sync_fall_slave fall_b sync_fall_kn vss nmos_rvt l=20n nfin=1
Nsync_fall_knd sync_fall_kn seen_fall vss vss nmos_rvt l=20n nfin=1
Nsync_rise_mpd sync_rise_mp ref_late_b vdd vdd pmos_rvt l=20n nfin=1
Nsync_rise_mpc sync_rise_master rise sync_rise_mp vdd pmos_rvt l=20n nfin=1
Nsync_rise_mnc sync_rise_master rise_b sync_rise_mn vss nmos_rvt l=20n nfin=1
Nsync_rise_mnd sync_rise_mn ref_late_b vss vss nmos_rvt l=20n nfin=1
Nsync_rise_spd sync_rise_sp sync_rise_master vdd vdd pmos_rvt l=20n nfin=1
Nsync_rise_spc sync_rise_slave rise_b sync_rise_sp vdd pmos_rvt l=20n nfin=1
Nsync_rise_snc sync_rise_slave rise sync_rise_sn vss nmos_rvt l=20n nfin=1
Nsync_rise_snd sync_rise_sn sync_rise_master vss vss nmos_rvt l=20n nfin=1
Nsync_rise_op seen_rise sync_rise_slave vdd vdd pmos_rvt l=20n nfin=1
Nsync_rise_on seen_rise sync_rise_slave vss vss nmos_rvt l=20n nfin=1
Nsync_rise_kpd sync_rise_kp seen_rise vdd vdd pmos_rvt l=20n nfin=1
Nsync_rise_kpc sync_rise_slave rise sync_rise_kp vdd pmos_rvt l=20n nfin=1
Nsync_rise_knc sync_rise_slave rise_b sync_rise_kn vss nmos_rvt l=20n nfin=1
Nsync_rise_knd sync_rise_kn seen_rise vss vss nmos_rvt l=20n nfin=1
Nhigh_p tdc0_high seen_rise vdd vdd pmos_rvt l=20n nfin=1
Nhigh_n tdc0_high seen_rise vss vss nmos_rvt l=20n nfin=1

* snapshot pulse
Nsnap_edge_p snap_edge seen_fall vdd vdd pmos_rvt l=20n nfin=1
Nsnap_edge_n snap_edge seen_fall vss vss nmos_rvt l=20n nfin=1
Nsnap_delay1_p snap_delay1 snap_edge vdd vdd pmos_rvt l=20n nfin=1
Nsnap_delay1_n snap_delay1 snap_edge vss vss nmos_rvt l=20n nfin=1
Nsnap_delay2_p snap_delay2 snap_delay1 vdd vdd pmos_rvt l=20n nfin=1
Nsnap_delay2_n snap_delay2 snap_delay1 vss vss nmos_rvt l=20n nfin=1
Nsnap_delay3_p snap_delay3 snap_delay2 vdd vdd pmos_rvt l=20n nfin=1
Nsnap_delay3_n snap_delay3 snap_delay2 vss vss nmos_rvt l=20n nfin=1
Nsnap_delay4_p snap_delay4 snap_delay3 vdd vdd pmos_rvt l=20n nfin=1
Nsnap_delay4_n snap_delay4 snap_delay3 vss vss nmos_rvt l=20n nfin=1
Nsnap_pulse_pa snap_pulse_stack snap_edge vdd vdd pmos_rvt l=20n nfin=2
Nsnap_pulse_pb snap_raw snap_delay4 snap_pulse_stack vdd pmos_rvt l=20n nfin=2
Nsnap_pulse_na snap_raw snap_edge vss vss nmos_rvt l=20n nfin=1
Nsnap_pulse_nb snap_raw snap_delay4 vss vss nmos_rvt l=20n nfin=1
Nsnap_b_driver_p snap_b snap_raw vdd vdd pmos_rvt l=20n nfin=2
Nsnap_b_driver_n snap_b snap_raw vss vss nmos_rvt l=20n nfin=2
Nsnap_driver_p snap snap_b vdd vdd pmos_rvt l=20n nfin=2
Nsnap_driver_n snap snap_b vss vss nmos_rvt l=20n nfin=2

* snapshot latches
Nhold0_ipd hold0_in_p state0 vdd vdd pmos_rvt l=20n nfin=1
Nhold0_ipc hold0_store snap_b hold0_in_p vdd pmos_rvt l=20n nfin=1
Nhold0_inc hold0_store snap hold0_in_n vss nmos_rvt l=20n nfin=1
Nhold0_ind hold0_in_n state0 vss vss nmos_rvt l=20n nfin=1
Nhold0_op count1 hold0_store vdd vdd pmos_rvt l=20n nfin=1
Nhold0_on count1 hold0_store vss vss nmos_rvt l=20n nfin=1
Nhold0_kpd hold0_keep_p count1 vdd vdd pmos_rvt l=20n nfin=1
Nhold0_kpc hold0_store snap hold0_keep_p vdd pmos_rvt l=20n nfin=1
Nhold0_knc hold0_store snap_b hold0_keep_n vss nmos_rvt l=20n nfin=1
Nhold0_knd hold0_keep_n count1 vss vss nmos_rvt l=20n nfin=1
Nhold1_ipd hold1_in_p state1 vdd vdd pmos_rvt l=20n nfin=1
Nhold1_ipc hold1_store snap_b hold1_in_p vdd pmos_rvt l=20n nfin=1
Nhold1_inc hold1_store snap hold1_in_n vss nmos_rvt l=20n nfin=1
Nhold1_ind hold1_in_n state1 vss vss nmos_rvt l=20n nfin=1
Nhold1_op count2 hold1_store vdd vdd pmos_rvt l=20n nfin=1
Nhold1_on count2 hold1_store vss vss nmos_rvt l=20n nfin=1
Nhold1_kpd hold1_keep_p count2 vdd vdd pmos_rvt l=20n nfin=1
Nhold1_kpc hold1_store snap hold1_keep_p vdd pmos_rvt l=20n nfin=1
Nhold1_knc hold1_store snap_b hold1_keep_n vss nmos_rvt l=20n nfin=1
Nhold1_knd hold1_keep_n count2 vss vss nmos_rvt l=20n nfin=1
Nhold2_ipd hold2_in_p state2 vdd vdd pmos_rvt l=20n nfin=1
Nhold2_ipc hold2_store snap_b hold2_in_p vdd pmos_rvt l=20n nfin=1
Nhold2_inc hold2_store snap hold2_in_n vss nmos_rvt l=20n nfin=1
Nhold2_ind hold2_in_n state2 vss vss nmos_rvt l=20n nfin=1
Nhold2_op count3 hold2_store vdd vdd pmos_rvt l=20n nfin=1
Nhold2_on count3 hold2_store vss vss nmos_rvt l=20n nfin=1
Nhold2_kpd hold2_keep_p count3 vdd vdd pmos_rvt l=20n nfin=1
Nhold2_kpc hold2_store snap hold2_keep_p vdd pmos_rvt l=20n nfin=1
Nhold2_knc hold2_store snap_b hold2_keep_n vss nmos_rvt l=20n nfin=1
Nhold2_knd hold2_keep_n count3 vss vss nmos_rvt l=20n nfin=1
Nhold3_ipd hold3_in_p state3 vdd vdd pmos_rvt l=20n nfin=1
Nhold3_ipc hold3_store snap_b hold3_in_p vdd pmos_rvt l=20n nfin=1
Nhold3_inc hold3_store snap hold3_in_n vss nmos_rvt l=20n nfin=1
Nhold3_ind hold3_in_n state3 vss vss nmos_rvt l=20n nfin=1
Nhold3_op count4 hold3_store vdd vdd pmos_rvt l=20n nfin=1
Nhold3_on count4 hold3_store vss vss nmos_rvt l=20n nfin=1
Nhold3_kpd hold3_keep_p count4 vdd vdd pmos_rvt l=20n nfin=1
Nhold3_kpc hold3_store snap hold3_keep_p vdd pmos_rvt l=20n nfin=1
Nhold3_knc hold3_store snap_b hold3_keep_n vss nmos_rvt l=20n nfin=1
Nhold3_knd hold3_keep_n count4 vss vss nmos_rvt l=20n nfin=1
Nhold4_ipd hold4_in_p state4 vdd vdd pmos_rvt l=20n nfin=1
Nhold4_ipc hold4_store snap_b hold4_in_p vdd pmos_rvt l=20n nfin=1
Nhold4_inc hold4_store snap hold4_in_n vss nmos_rvt l=20n nfin=1
Nhold4_ind hold4_in_n state4 vss vss nmos_rvt l=20n nfin=1
Nhold4_op count5 hold4_store vdd vdd pmos_rvt l=20n nfin=1
Nhold4_on count5 hold4_store vss vss nmos_rvt l=20n nfin=1
Nhold4_kpd hold4_keep_p count5 vdd vdd pmos_rvt l=20n nfin=1
Nhold4_kpc hold4_store snap hold4_keep_p vdd pmos_rvt l=20n nfin=1
Nhold4_knc hold4_store snap_b hold4_keep_n vss nmos_rvt l=20n nfin=1
Nhold4_knd hold4_keep_n count5 vss vss nmos_rvt l=20n nfin=1
Nhold5_ipd hold5_in_p state5 vdd vdd pmos_rvt l=20n nfin=1
Nhold5_ipc hold5_store snap_b hold5_in_p vdd pmos_rvt l=20n nfin=1
Nhold5_inc hold5_store snap hold5_in_n vss nmos_rvt l=20n nfin=1
Nhold5_ind hold5_in_n state5 vss vss nmos_rvt l=20n nfin=1
Nhold5_op count6 hold5_store vdd vdd pmos_rvt l=20n nfin=1
Nhold5_on count6 hold5_store vss vss nmos_rvt l=20n nfin=1
Nhold5_kpd hold5_keep_p count6 vdd vdd pmos_rvt l=20n nfin=1
Nhold5_kpc hold5_store snap hold5_keep_p vdd pmos_rvt l=20n nfin=1
Nhold5_knc hold5_store snap_b hold5_keep_n vss nmos_rvt l=20n nfin=1
Nhold5_knd hold5_keep_n count6 vss vss nmos_rvt l=20n nfin=1
Nhold6_ipd hold6_in_p state6 vdd vdd pmos_rvt l=20n nfin=1
Nhold6_ipc hold6_store snap_b hold6_in_p vdd pmos_rvt l=20n nfin=1
Nhold6_inc hold6_store snap hold6_in_n vss nmos_rvt l=20n nfin=1
Nhold6_ind hold6_in_n state6 vss vss nmos_rvt l=20n nfin=1
Nhold6_op count7 hold6_store vdd vdd pmos_rvt l=20n nfin=1
Nhold6_on count7 hold6_store vss vss nmos_rvt l=20n nfin=1
Nhold6_kpd hold6_keep_p count7 vdd vdd pmos_rvt l=20n nfin=1
Nhold6_kpc hold6_store snap hold6_keep_p vdd pmos_rvt l=20n nfin=1
Nhold6_knc hold6_store snap_b hold6_keep_n vss nmos_rvt l=20n nfin=1
Nhold6_knd hold6_keep_n count7 vss vss nmos_rvt l=20n nfin=1
Nhold_high_ipd hold_high_in_p tdc0_high vdd vdd pmos_rvt l=20n nfin=1
Nhold_high_ipc hold_high_store snap_b hold_high_in_p vdd pmos_rvt l=20n nfin=1
Nhold_high_inc hold_high_store snap hold_high_in_n vss nmos_rvt l=20n nfin=1
Nhold_high_ind hold_high_in_n tdc0_high vss vss nmos_rvt l=20n nfin=1
Nhold_high_op count0 hold_high_store vdd vdd pmos_rvt l=20n nfin=1
Nhold_high_on count0 hold_high_store vss vss nmos_rvt l=20n nfin=1
Nhold_high_kpd hold_high_keep_p count0 vdd vdd pmos_rvt l=20n nfin=1
Nhold_high_kpc hold_high_store snap hold_high_keep_p vdd pmos_rvt l=20n nfin=1
Nhold_high_knc hold_high_store snap_b hold_high_keep_n vss nmos_rvt l=20n nfin=1
Nhold_high_knd hold_high_keep_n count0 vss vss nmos_rvt l=20n nfin=1

* wire loads
Cw_enable_b enable_b vss {cwire}
Cw_rise_gated rise_gated vss {cwire}
Cw_rise_gate_stack rise_gate_stack vss {cwire}
Cw_rise rise vss {cwire}
Cw_rise_b rise_b vss {cwire}
Cw_fall fall vss {cwire}
Cw_fall_gate_stack fall_gate_stack vss {cwire}
Cw_fall_b fall_b vss {cwire}
Cw_ref_b ref_b vss {cwire}
Cw_ref_gate_stack ref_gate_stack vss {cwire}
Cw_ref_delayed ref_delayed vss {cwire}
Cw_ref_late_b ref_late_b vss {cwire}
Cw_state0_master state0_master vss {cwire}
Cw_state0_slave state0_slave vss {cwire}
Cw_state0_mp state0_mp vss {cwire}
Cw_state0_mn state0_mn vss {cwire}
Cw_state0_sp state0_sp vss {cwire}
Cw_state0_sn state0_sn vss {cwire}
Cw_state0_kp state0_kp vss {cwire}
Cw_state0_kn state0_kn vss {cwire}
Cw_state0 state0 vss {cwire}
Cw_state1_master state1_master vss {cwire}
Cw_state1_slave state1_slave vss {cwire}
Cw_state1_mp state1_mp vss {cwire}
Cw_state1_mn state1_mn vss {cwire}
Cw_state1_sp state1_sp vss {cwire}
Cw_state1_sn state1_sn vss {cwire}
Cw_state1_kp state1_kp vss {cwire}
Cw_state1_kn state1_kn vss {cwire}
Cw_state1 state1 vss {cwire}
Cw_state2_master state2_master vss {cwire}
Cw_state2_slave state2_slave vss {cwire}
Cw_state2_mp state2_mp vss {cwire}
Cw_state2_mn state2_mn vss {cwire}
Cw_state2_sp state2_sp vss {cwire}
Cw_state2_sn state2_sn vss {cwire}
Cw_state2_kp state2_kp vss {cwire}
Cw_state2_kn state2_kn vss {cwire}
Cw_state2 state2 vss {cwire}
Cw_state3_master state3_master vss {cwire}
Cw_state3_slave state3_slave vss {cwire}
Cw_state3_mp state3_mp vss {cwire}
Cw_state3_mn state3_mn vss {cwire}
Cw_state3_sp state3_sp vss {cwire}
Cw_state3_sn state3_sn vss {cwire}
Cw_state3_kp state3_kp vss {cwire}
Cw_state3_kn state3_kn vss {cwire}
Cw_state3 state3 vss {cwire}
Cw_state4_master state4_master vss {cwire}
Cw_state4_slave state4_slave vss {cwire}
Cw_state4_mp state4_mp vss {cwire}
Cw_state4_mn state4_mn vss {cwire}
Cw_state4_sp state4_sp vss {cwire}
Cw_state4_sn state4_sn vss {cwire}
Cw_state4_kp state4_kp vss {cwire}
Cw_state4_kn state4_kn vss {cwire}
Cw_state4 state4 vss {cwire}
Cw_state5_master state5_master vss {cwire}
Cw_state5_slave state5_slave vss {cwire}
Cw_state5_mp state5_mp vss {cwire}
Cw_state5_mn state5_mn vss {cwire}
Cw_state5_sp state5_sp vss {cwire}
Cw_state5_sn state5_sn vss {cwire}
Cw_state5_kp state5_kp vss {cwire}
Cw_state5_kn state5_kn vss {cwire}
Cw_state5 state5 vss {cwire}
Cw_state6_master state6_master vss {cwire}
Cw_state6_slave state6_slave vss {cwire}
Cw_state6_mp state6_mp vss {cwire}
Cw_state6_mn state6_mn vss {cwire}
Cw_state6_sp state6_sp vss {cwire}
Cw_state6_sn state6_sn vss {cwire}
Cw_state6_kp state6_kp vss {cwire}
Cw_state6_kn state6_kn vss {cwire}
Cw_state6 state6 vss {cwire}
Cw_feedback feedback vss {cwire}
Cw_sync_fall_master sync_fall_master vss {cwire}
Cw_sync_fall_slave sync_fall_slave vss {cwire}
Cw_sync_fall_mp sync_fall_mp vss {cwire}
Cw_sync_fall_mn sync_fall_mn vss {cwire}
Cw_sync_fall_sp sync_fall_sp vss {cwire}
Cw_sync_fall_sn sync_fall_sn vss {cwire}
Cw_sync_fall_kp sync_fall_kp vss {cwire}
Cw_sync_fall_kn sync_fall_kn vss {cwire}
Cw_seen_fall seen_fall vss {cwire}
Cw_sync_rise_master sync_rise_master vss {cwire}
Cw_sync_rise_slave sync_rise_slave vss {cwire}
Cw_sync_rise_mp sync_rise_mp vss {cwire}
Cw_sync_rise_mn sync_rise_mn vss {cwire}
Cw_sync_rise_sp sync_rise_sp vss {cwire}
Cw_sync_rise_sn sync_rise_sn vss {cwire}
Cw_sync_rise_kp sync_rise_kp vss {cwire}
Cw_sync_rise_kn sync_rise_kn vss {cwire}
Cw_seen_rise seen_rise vss {cwire}
Cw_tdc0_high tdc0_high vss {cwire}
Cw_snap_delay1 snap_delay1 vss {cwire}
Cw_snap_delay2 snap_delay2 vss {cwire}
Cw_snap_delay3 snap_delay3 vss {cwire}
Cw_snap_delay4 snap_delay4 vss {cwire}
Cw_snap_edge snap_edge vss {cwire}
Cw_snap_raw snap_raw vss {cwire}
Cw_snap_pulse_stack snap_pulse_stack vss {cwire}
Cw_snap_b snap_b vss {cwire}
Cw_snap snap vss {cwire}
Cw_hold0_in_p hold0_in_p vss {cwire}
Cw_hold0_in_n hold0_in_n vss {cwire}
Cw_hold0_keep_p hold0_keep_p vss {cwire}
Cw_hold0_keep_n hold0_keep_n vss {cwire}
Cw_hold0_store hold0_store vss {cwire}
Cw_hold1_in_p hold1_in_p vss {cwire}
Cw_hold1_in_n hold1_in_n vss {cwire}
Cw_hold1_keep_p hold1_keep_p vss {cwire}
Cw_hold1_keep_n hold1_keep_n vss {cwire}
Cw_hold1_store hold1_store vss {cwire}
Cw_hold2_in_p hold2_in_p vss {cwire}
Cw_hold2_in_n hold2_in_n vss {cwire}
Cw_hold2_keep_p hold2_keep_p vss {cwire}
Cw_hold2_keep_n hold2_keep_n vss {cwire}
Cw_hold2_store hold2_store vss {cwire}
Cw_hold3_in_p hold3_in_p vss {cwire}
Cw_hold3_in_n hold3_in_n vss {cwire}
Cw_hold3_keep_p hold3_keep_p vss {cwire}
Cw_hold3_keep_n hold3_keep_n vss {cwire}
Cw_hold3_store hold3_store vss {cwire}
Cw_hold4_in_p hold4_in_p vss {cwire}
Cw_hold4_in_n hold4_in_n vss {cwire}
Cw_hold4_keep_p hold4_keep_p vss {cwire}
Cw_hold4_keep_n hold4_keep_n vss {cwire}
Cw_hold4_store hold4_store vss {cwire}
Cw_hold5_in_p hold5_in_p vss {cwire}
Cw_hold5_in_n hold5_in_n vss {cwire}
Cw_hold5_keep_p hold5_keep_p vss {cwire}
Cw_hold5_keep_n hold5_keep_n vss {cwire}
Cw_hold5_store hold5_store vss {cwire}
Cw_hold6_in_p hold6_in_p vss {cwire}
Cw_hold6_in_n hold6_in_n vss {cwire}
Cw_hold6_keep_p hold6_keep_p vss {cwire}
Cw_hold6_keep_n hold6_keep_n vss {cwire}
Cw_hold6_store hold6_store vss {cwire}
Cw_hold_high_in_p hold_high_in_p vss {cwire}
Cw_hold_high_in_n hold_high_in_n vss {cwire}
Cw_hold_high_keep_p hold_high_keep_p vss {cwire}
Cw_hold_high_keep_n hold_high_keep_n vss {cwire}
Cw_hold_high_store hold_high_store vss {cwire}
.ends tspc_counter
