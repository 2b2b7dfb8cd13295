.subckt tspc_counter_flop vdd vss clock enable d q q_b

* sample, open while the clock is low
Nsample_data_p sample_up d vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsample_clock_p sample clock sample_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsample_data_n sample d vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* precharge and evaluate
Nprecharge precharge clock vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* 2 fins: precharge must fall before q_b dips through its own stack on the rising clock
Nevaluate_data precharge sample evaluate_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nevaluate_clock evaluate_down clock vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* output stage
* the clocked device sits next to q_b, so that a floating q_b never shares charge with hold_down while the clock is low
Nhold_p q_b precharge vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold_clock q_b clock hold_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold_data hold_down precharge vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nclear q_b enable vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nout_p q q_b vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nout_n q q_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* wire loads
Cw_sample_up sample_up vss {cwire}
Cw_sample sample vss {cwire}
Cw_precharge precharge vss {cwire}
Cw_evaluate_down evaluate_down vss {cwire}
Cw_hold_down hold_down vss {cwire}
.ends tspc_counter_flop

.subckt tspc_counter vdd vss tdc0 ref_clk cnt_en
+ count7 count6 count5 count4 count3 count2 count1 count0

* enable
Nenable_p enable_b cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nenable_n enable_b cnt_en vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* ring clocks
Nrise_gate_tdc0_p rise_gated tdc0 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrise_gate_cnt_en_p rise_gated cnt_en vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrise_gate_tdc0_n rise_gated tdc0 rise_gate_stack vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrise_gate_cnt_en_n rise_gate_stack cnt_en vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* 4 fins: 41 fins of gates on the rising clock
Nrise_driver_p rise rise_gated vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nrise_driver_n rise rise_gated vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
* 2 fins: only the rising synchroniser takes the complement, on six fins of clocked gates
Nrise_b_driver_p rise_b rise vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nrise_b_driver_n rise_b rise vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* the falling clock is buffered twice, so that both synchronisers close three gates after their tdc0 edge
Nfall_gate_tdc0_p fall_gate_stack tdc0 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfall_gate_enable_b_p fall_gated enable_b fall_gate_stack vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfall_gate_tdc0_n fall_gated tdc0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfall_gate_enable_b_n fall_gated enable_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfall_b_driver_p fall_b fall_gated vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfall_b_driver_n fall_b fall_gated vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfall_driver_p fall fall_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nfall_driver_n fall fall_b vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* reference
Nref_gate_ref_clk_p ref_b ref_clk vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref_gate_cnt_en_p ref_b cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref_gate_ref_clk_n ref_b ref_clk ref_gate_stack vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref_gate_cnt_en_n ref_gate_stack cnt_en vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref_delay_p ref_delayed ref_b vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref_delay_n ref_delayed ref_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref_late_p ref_late_b ref_delayed vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nref_late_n ref_late_b ref_delayed vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* state register
* TSPC flops on the gated rising clock, so every dynamic node is refreshed within one ring cycle while counting
* cnt_en low stops the clock and clears every flop and latch, so the count reads zero and the powered-down state is unique
* a maximal-length sequence of period 127 from the cleared state, so no carry ripples and the logic maps count7..1 to rising edges by table
* each flop takes the previous one's complement, so that state k+1 becomes the inverse of state k
Xstate0 vdd vss rise cnt_en feedback state0 state0_b tspc_counter_flop
Xstate1 vdd vss rise cnt_en state0_b state1 state1_b tspc_counter_flop
Xstate2 vdd vss rise cnt_en state1_b state2 state2_b tspc_counter_flop
Xstate3 vdd vss rise cnt_en state2_b state3 state3_b tspc_counter_flop
Xstate4 vdd vss rise cnt_en state3_b state4 state4_b tspc_counter_flop
Xstate5 vdd vss rise cnt_en state4_b state5 state5_b tspc_counter_flop
Xstate6 vdd vss rise cnt_en state5_b state6 state6_b tspc_counter_flop

* feedback
* state5 xor state6
Nfeedback_invert5_p state5_inverted state5 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfeedback_invert5_n state5_inverted state5 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfeedback_invert6_p state6_inverted state6 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfeedback_invert6_n state6_inverted state6 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfeedback_state6_n feedback state5_inverted state6 vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfeedback_state6_p feedback state5 state6 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfeedback_inverted6_n feedback state5 state6_inverted vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nfeedback_inverted6_p feedback state5_inverted state6_inverted vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* reference synchronisers
* a reference on a tdc0 edge can leave the first flop undecided, so the snapshot waits for the second, one ring cycle later
Nsync_fall_master_data_p sync_fall_master_up ref_late_b vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_master_clock_p sync_fall_master fall sync_fall_master_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_master_clock_n sync_fall_master fall_b sync_fall_master_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_master_data_n sync_fall_master_down ref_late_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_slave_data_p sync_fall_slave_up sync_fall_master vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_slave_clock_p sync_fall_slave fall_b sync_fall_slave_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_slave_clock_n sync_fall_slave fall sync_fall_slave_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_slave_data_n sync_fall_slave_down sync_fall_master vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_out_p seen_fall sync_fall_slave vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_out_n seen_fall sync_fall_slave vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_keep_data_p sync_fall_keep_up seen_fall vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_keep_clock_p sync_fall_slave fall sync_fall_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_keep_clock_n sync_fall_slave fall_b sync_fall_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_keep_data_n sync_fall_keep_down seen_fall vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_clear sync_fall_slave cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_master_b_p sync_fall_master_b sync_fall_master vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_master_b_n sync_fall_master_b sync_fall_master vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_hold_data_p sync_fall_hold_up sync_fall_master_b vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_hold_clock_p sync_fall_master fall_b sync_fall_hold_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_hold_clock_n sync_fall_master fall sync_fall_hold_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_fall_hold_data_n sync_fall_hold_down sync_fall_master_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* 2 fins in the rising master, slave and output: at 1 fin, with junction loads, the rising synchroniser decided
* 18 ps ahead of the phase flops at ss, and seen_rise reached the level latch too late at 5.75 GHz
Nsync_rise_master_data_p sync_rise_master_up ref_late_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_rise_master_clock_p sync_rise_master rise sync_rise_master_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_rise_master_clock_n sync_rise_master rise_b sync_rise_master_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_rise_master_data_n sync_rise_master_down ref_late_b vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_rise_slave_data_p sync_rise_slave_up sync_rise_master vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_rise_slave_clock_p sync_rise_slave rise_b sync_rise_slave_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_rise_slave_clock_n sync_rise_slave rise sync_rise_slave_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_rise_slave_data_n sync_rise_slave_down sync_rise_master vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_rise_out_p seen_rise sync_rise_slave vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_rise_out_n seen_rise sync_rise_slave vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_rise_keep_data_p sync_rise_keep_up seen_rise vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_rise_keep_clock_p sync_rise_slave rise sync_rise_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_rise_keep_clock_n sync_rise_slave rise_b sync_rise_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_rise_keep_data_n sync_rise_keep_down seen_rise vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_rise_clear sync_rise_slave cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_rise_master_b_p sync_rise_master_b sync_rise_master vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_rise_master_b_n sync_rise_master_b sync_rise_master vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_rise_hold_data_p sync_rise_hold_up sync_rise_master_b vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_rise_hold_clock_p sync_rise_master rise_b sync_rise_hold_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_rise_hold_clock_n sync_rise_master rise sync_rise_hold_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_rise_hold_data_n sync_rise_hold_down sync_rise_master_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_again_master_data_p sync_again_master_up sync_fall_slave vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_again_master_clock_p sync_again_master fall sync_again_master_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_again_master_clock_n sync_again_master fall_b sync_again_master_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_again_master_data_n sync_again_master_down sync_fall_slave vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* 2 fins in the slave: a sharp edge into the pulse generator
Nsync_again_slave_data_p sync_again_slave_up sync_again_master vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_again_slave_clock_p sync_again_slave fall_b sync_again_slave_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_again_slave_clock_n sync_again_slave fall sync_again_slave_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_again_slave_data_n sync_again_slave_down sync_again_master vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsync_again_out_p seen_twice sync_again_slave vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_again_out_n seen_twice sync_again_slave vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_again_keep_data_p sync_again_keep_up seen_twice vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_again_keep_clock_p sync_again_slave fall sync_again_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_again_keep_clock_n sync_again_slave fall_b sync_again_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_again_keep_data_n sync_again_keep_down seen_twice vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsync_again_clear sync_again_slave cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* tdc0 level at the reference edge
* 2 fins in the pass gate and master: the level must settle in the master before the falling clock
Nlevel_pass_n level_in sync_fall_slave seen_rise vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlevel_pass_p level_in seen_fall seen_rise vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlevel_hold_n level_in seen_fall level_slave vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_hold_p level_in sync_fall_slave level_slave vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_master_data_p level_master_up level_in vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlevel_master_clock_p level_master fall level_master_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlevel_master_clock_n level_master fall_b level_master_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlevel_master_data_n level_master_down level_in vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nlevel_slave_data_p level_slave_up level_master vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_slave_clock_p level_slave fall_b level_slave_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_slave_clock_n level_slave fall level_slave_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_slave_data_n level_slave_down level_master vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_out_p tdc0_high level_slave vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_out_n tdc0_high level_slave vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_keep_data_p level_keep_up tdc0_high vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_keep_clock_p level_slave fall level_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_keep_clock_n level_slave fall_b level_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_keep_data_n level_keep_down tdc0_high vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nlevel_clear level_slave cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* snapshot pulse
* three gate delays, the middle one stacked: the pulse must close before the state moves after the next tdc0 rise
* at 9.5 GHz and ff, and stay open long enough at 5.75 GHz and ss for a 2-fin stage to write its latch
Npulse_delay1_p pulse_delay1 sync_again_slave vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npulse_delay1_n pulse_delay1 sync_again_slave vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npulse_delay2_p pulse_delay2 pulse_delay1 pulse_delay2_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npulse_delay2_upper_p pulse_delay2_up pulse_delay1 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npulse_delay2_n pulse_delay2 pulse_delay1 pulse_delay2_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npulse_delay2_lower_n pulse_delay2_down pulse_delay1 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npulse_delay3_p pulse_delay3 pulse_delay2 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npulse_delay3_n pulse_delay3 pulse_delay2 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
* the nor drives only the buffers, so the pulse reaches the rail. driving the eight latches itself, it peaked at
* 0.53 to 0.63 V under mismatch and left some latches unwritten
Npulse_gate_sync_again_slave_p pulse_gate_stack sync_again_slave vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npulse_gate_pulse_delay3_p pulse_early pulse_delay3 pulse_gate_stack vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npulse_gate_sync_again_slave_n pulse_early sync_again_slave vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npulse_gate_pulse_delay3_n pulse_early pulse_delay3 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* 4 fins each: 24 fins of clocked gates in the latches on pulse_b and on pulse
Npulse_b_driver_p pulse_b pulse_early vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npulse_b_driver_n pulse_b pulse_early vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npulse_driver_p pulse pulse_b vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npulse_driver_n pulse pulse_b vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* snapshot latches
* the logic takes h = 2 x table(count7..1) + count0 half cycles and moves h by one toward phase0 where the two disagree beside a tdc0 edge
* eighths of a cycle since the clear are then 4 h + (phase eighth mod 4)
* 2-fin input and output stages: a write must finish within the pulse, or the keeper restores the old count
Nhold0_in_data_p hold0_in_up state0 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_in_clock_p hold0_store pulse_b hold0_in_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_in_clock_n hold0_store pulse hold0_in_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_in_data_n hold0_in_down state0 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_out_p count1 hold0_store vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_out_n count1 hold0_store vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold0_keep_data_p hold0_keep_up count1 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold0_keep_clock_p hold0_store pulse hold0_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold0_keep_clock_n hold0_store pulse_b hold0_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold0_keep_data_n hold0_keep_down count1 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold0_clear hold0_store cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold1_in_data_p hold1_in_up state1 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_in_clock_p hold1_store pulse_b hold1_in_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_in_clock_n hold1_store pulse hold1_in_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_in_data_n hold1_in_down state1 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_out_p count2 hold1_store vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_out_n count2 hold1_store vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold1_keep_data_p hold1_keep_up count2 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold1_keep_clock_p hold1_store pulse hold1_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold1_keep_clock_n hold1_store pulse_b hold1_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold1_keep_data_n hold1_keep_down count2 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold1_clear hold1_store cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold2_in_data_p hold2_in_up state2 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_in_clock_p hold2_store pulse_b hold2_in_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_in_clock_n hold2_store pulse hold2_in_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_in_data_n hold2_in_down state2 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_out_p count3 hold2_store vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_out_n count3 hold2_store vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold2_keep_data_p hold2_keep_up count3 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold2_keep_clock_p hold2_store pulse hold2_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold2_keep_clock_n hold2_store pulse_b hold2_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold2_keep_data_n hold2_keep_down count3 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold2_clear hold2_store cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold3_in_data_p hold3_in_up state3 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_in_clock_p hold3_store pulse_b hold3_in_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_in_clock_n hold3_store pulse hold3_in_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_in_data_n hold3_in_down state3 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_out_p count4 hold3_store vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_out_n count4 hold3_store vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold3_keep_data_p hold3_keep_up count4 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold3_keep_clock_p hold3_store pulse hold3_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold3_keep_clock_n hold3_store pulse_b hold3_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold3_keep_data_n hold3_keep_down count4 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold3_clear hold3_store cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold4_in_data_p hold4_in_up state4 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold4_in_clock_p hold4_store pulse_b hold4_in_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold4_in_clock_n hold4_store pulse hold4_in_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold4_in_data_n hold4_in_down state4 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold4_out_p count5 hold4_store vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold4_out_n count5 hold4_store vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold4_keep_data_p hold4_keep_up count5 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold4_keep_clock_p hold4_store pulse hold4_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold4_keep_clock_n hold4_store pulse_b hold4_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold4_keep_data_n hold4_keep_down count5 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold4_clear hold4_store cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold5_in_data_p hold5_in_up state5 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold5_in_clock_p hold5_store pulse_b hold5_in_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold5_in_clock_n hold5_store pulse hold5_in_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold5_in_data_n hold5_in_down state5 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold5_out_p count6 hold5_store vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold5_out_n count6 hold5_store vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold5_keep_data_p hold5_keep_up count6 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold5_keep_clock_p hold5_store pulse hold5_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold5_keep_clock_n hold5_store pulse_b hold5_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold5_keep_data_n hold5_keep_down count6 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold5_clear hold5_store cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold6_in_data_p hold6_in_up state6 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold6_in_clock_p hold6_store pulse_b hold6_in_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold6_in_clock_n hold6_store pulse hold6_in_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold6_in_data_n hold6_in_down state6 vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold6_out_p count7 hold6_store vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold6_out_n count7 hold6_store vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold6_keep_data_p hold6_keep_up count7 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold6_keep_clock_p hold6_store pulse hold6_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold6_keep_clock_n hold6_store pulse_b hold6_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold6_keep_data_n hold6_keep_down count7 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold6_clear hold6_store cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold_level_in_data_p hold_level_in_up tdc0_high vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold_level_in_clock_p hold_level_store pulse_b hold_level_in_up vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold_level_in_clock_n hold_level_store pulse hold_level_in_down vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold_level_in_data_n hold_level_in_down tdc0_high vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold_level_out_p count0 hold_level_store vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold_level_out_n count0 hold_level_store vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nhold_level_keep_data_p hold_level_keep_up count0 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold_level_keep_clock_p hold_level_store pulse hold_level_keep_up vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold_level_keep_clock_n hold_level_store pulse_b hold_level_keep_down vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold_level_keep_data_n hold_level_keep_down count0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nhold_level_clear hold_level_store cnt_en vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* wire loads
Cw_enable_b enable_b vss {cwire}
Cw_rise_gated rise_gated vss {cwire}
Cw_rise_gate_stack rise_gate_stack vss {cwire}
Cw_rise rise vss {cwire}
Cw_rise_b rise_b vss {cwire}
Cw_fall_gated fall_gated vss {cwire}
Cw_fall_gate_stack fall_gate_stack vss {cwire}
Cw_fall_b fall_b vss {cwire}
Cw_fall fall vss {cwire}
Cw_ref_b ref_b vss {cwire}
Cw_ref_gate_stack ref_gate_stack vss {cwire}
Cw_ref_delayed ref_delayed vss {cwire}
Cw_ref_late_b ref_late_b vss {cwire}
Cw_state0 state0 vss {cwire}
Cw_state0_b state0_b vss {cwire}
Cw_state1 state1 vss {cwire}
Cw_state1_b state1_b vss {cwire}
Cw_state2 state2 vss {cwire}
Cw_state2_b state2_b vss {cwire}
Cw_state3 state3 vss {cwire}
Cw_state3_b state3_b vss {cwire}
Cw_state4 state4 vss {cwire}
Cw_state4_b state4_b vss {cwire}
Cw_state5 state5 vss {cwire}
Cw_state5_b state5_b vss {cwire}
Cw_state6 state6 vss {cwire}
Cw_state6_b state6_b vss {cwire}
Cw_state5_inverted state5_inverted vss {cwire}
Cw_state6_inverted state6_inverted vss {cwire}
Cw_feedback feedback vss {cwire}
Cw_sync_fall_master sync_fall_master vss {cwire}
Cw_sync_fall_slave sync_fall_slave vss {cwire}
Cw_sync_fall_master_up sync_fall_master_up vss {cwire}
Cw_sync_fall_master_down sync_fall_master_down vss {cwire}
Cw_sync_fall_slave_up sync_fall_slave_up vss {cwire}
Cw_sync_fall_slave_down sync_fall_slave_down vss {cwire}
Cw_sync_fall_keep_up sync_fall_keep_up vss {cwire}
Cw_sync_fall_keep_down sync_fall_keep_down vss {cwire}
Cw_sync_fall_master_b sync_fall_master_b vss {cwire}
Cw_sync_fall_hold_up sync_fall_hold_up vss {cwire}
Cw_sync_fall_hold_down sync_fall_hold_down vss {cwire}
Cw_seen_fall seen_fall vss {cwire}
Cw_sync_rise_master sync_rise_master vss {cwire}
Cw_sync_rise_slave sync_rise_slave vss {cwire}
Cw_sync_rise_master_up sync_rise_master_up vss {cwire}
Cw_sync_rise_master_down sync_rise_master_down vss {cwire}
Cw_sync_rise_slave_up sync_rise_slave_up vss {cwire}
Cw_sync_rise_slave_down sync_rise_slave_down vss {cwire}
Cw_sync_rise_keep_up sync_rise_keep_up vss {cwire}
Cw_sync_rise_keep_down sync_rise_keep_down vss {cwire}
Cw_sync_rise_master_b sync_rise_master_b vss {cwire}
Cw_sync_rise_hold_up sync_rise_hold_up vss {cwire}
Cw_sync_rise_hold_down sync_rise_hold_down vss {cwire}
Cw_seen_rise seen_rise vss {cwire}
Cw_sync_again_master sync_again_master vss {cwire}
Cw_sync_again_slave sync_again_slave vss {cwire}
Cw_sync_again_master_up sync_again_master_up vss {cwire}
Cw_sync_again_master_down sync_again_master_down vss {cwire}
Cw_sync_again_slave_up sync_again_slave_up vss {cwire}
Cw_sync_again_slave_down sync_again_slave_down vss {cwire}
Cw_sync_again_keep_up sync_again_keep_up vss {cwire}
Cw_sync_again_keep_down sync_again_keep_down vss {cwire}
Cw_seen_twice seen_twice vss {cwire}
Cw_level_in level_in vss {cwire}
Cw_level_master level_master vss {cwire}
Cw_level_slave level_slave vss {cwire}
Cw_level_master_up level_master_up vss {cwire}
Cw_level_master_down level_master_down vss {cwire}
Cw_level_slave_up level_slave_up vss {cwire}
Cw_level_slave_down level_slave_down vss {cwire}
Cw_level_keep_up level_keep_up vss {cwire}
Cw_level_keep_down level_keep_down vss {cwire}
Cw_tdc0_high tdc0_high vss {cwire}
Cw_pulse_delay1 pulse_delay1 vss {cwire}
Cw_pulse_delay2 pulse_delay2 vss {cwire}
Cw_pulse_delay2_up pulse_delay2_up vss {cwire}
Cw_pulse_delay2_down pulse_delay2_down vss {cwire}
Cw_pulse_delay3 pulse_delay3 vss {cwire}
Cw_pulse_early pulse_early vss {cwire}
Cw_pulse pulse vss {cwire}
Cw_pulse_gate_stack pulse_gate_stack vss {cwire}
Cw_pulse_b pulse_b vss {cwire}
Cw_hold0_store hold0_store vss {cwire}
Cw_hold0_in_up hold0_in_up vss {cwire}
Cw_hold0_in_down hold0_in_down vss {cwire}
Cw_hold0_keep_up hold0_keep_up vss {cwire}
Cw_hold0_keep_down hold0_keep_down vss {cwire}
Cw_hold1_store hold1_store vss {cwire}
Cw_hold1_in_up hold1_in_up vss {cwire}
Cw_hold1_in_down hold1_in_down vss {cwire}
Cw_hold1_keep_up hold1_keep_up vss {cwire}
Cw_hold1_keep_down hold1_keep_down vss {cwire}
Cw_hold2_store hold2_store vss {cwire}
Cw_hold2_in_up hold2_in_up vss {cwire}
Cw_hold2_in_down hold2_in_down vss {cwire}
Cw_hold2_keep_up hold2_keep_up vss {cwire}
Cw_hold2_keep_down hold2_keep_down vss {cwire}
Cw_hold3_store hold3_store vss {cwire}
Cw_hold3_in_up hold3_in_up vss {cwire}
Cw_hold3_in_down hold3_in_down vss {cwire}
Cw_hold3_keep_up hold3_keep_up vss {cwire}
Cw_hold3_keep_down hold3_keep_down vss {cwire}
Cw_hold4_store hold4_store vss {cwire}
Cw_hold4_in_up hold4_in_up vss {cwire}
Cw_hold4_in_down hold4_in_down vss {cwire}
Cw_hold4_keep_up hold4_keep_up vss {cwire}
Cw_hold4_keep_down hold4_keep_down vss {cwire}
Cw_hold5_store hold5_store vss {cwire}
Cw_hold5_in_up hold5_in_up vss {cwire}
Cw_hold5_in_down hold5_in_down vss {cwire}
Cw_hold5_keep_up hold5_keep_up vss {cwire}
Cw_hold5_keep_down hold5_keep_down vss {cwire}
Cw_hold6_store hold6_store vss {cwire}
Cw_hold6_in_up hold6_in_up vss {cwire}
Cw_hold6_in_down hold6_in_down vss {cwire}
Cw_hold6_keep_up hold6_keep_up vss {cwire}
Cw_hold6_keep_down hold6_keep_down vss {cwire}
Cw_hold_level_store hold_level_store vss {cwire}
Cw_hold_level_in_up hold_level_in_up vss {cwire}
Cw_hold_level_in_down hold_level_in_down vss {cwire}
Cw_hold_level_keep_up hold_level_keep_up vss {cwire}
Cw_hold_level_keep_down hold_level_keep_down vss {cwire}
.ends tspc_counter
