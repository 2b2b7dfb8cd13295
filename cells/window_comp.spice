.subckt window_comp vdd vss vctrl clk_cmp rearm trip_low above below
* ladder
* 400 kohm total: 1.75 uA at 0.7 V
Rladder75 vdd tap75 {100k*rscale}
Rladder70 tap75 tap70 {20k*rscale}
Rladder30 tap70 tap30 {160k*rscale}
Rladder25 tap30 tap25 {20k*rscale}
Rladder0 tap25 vss {100k*rscale}

* rearm select
Nrearm_n rearm_b rearm vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nrearm_p rearm_b rearm vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel_tap75_n tap75 rearm_b ref_window vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel_tap75_p tap75 rearm ref_window vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel_tap70_n tap70 rearm ref_window vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel_tap70_p tap70 rearm_b ref_window vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel_tap25_n tap25 rearm_b ref_lo vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel_tap25_p tap25 rearm ref_lo vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel_tap30_n tap30 rearm ref_lo vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel_tap30_p tap30 rearm_b ref_lo vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* input isolation
* 82 kohm and equal caps match the ladder side, so both inputs recover alike from the kick
* the upper comparator's nmos pair and the lower one's pmos pair share sense, and their kicks largely cancel there
Riso vctrl sense {82k*rscale}
Csense sense vss {20f*cscale}
Cref_hi ref_hi vss {20f*cscale}
Cref_lo ref_lo vss {20f*cscale}

* clock buffer
Nclk1_n clk_b clk_cmp vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nclk1_p clk_b clk_cmp vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
* 4 fins for the 8-fin upper tail
Nclk2_n clk clk_b vss vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nclk2_p clk clk_b vdd vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* comparator hi
* offset under mismatch falls with the square root of fins (15 mV at one fin). A threshold shift of the
* input pair or of the latch pair on its drains moves the threshold by 0.8 to 1.0 times the shift, the
* rail-side latch pair by a quarter to a third, and precharge and buffers hardly at all, so the pairs are
* widened and the precharge devices stay at one fin
* 32-fin inputs moved the nominal thresholds by 22 to 40 mV with a 1 ns clock, likely through kickback
* onto the ladder taps, so the inputs have 16 fins
* 8-fin tail: discharges the wider drain nodes within the half clock
Ntail_hi tail_hi clk vss vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ninp_hi drain_p_hi sense tail_hi vss nmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Ninn_hi drain_n_hi ref_hi tail_hi vss nmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nlatch_n1_hi out_n_hi out_p_hi drain_p_hi vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlatch_n2_hi out_p_hi out_n_hi drain_n_hi vss nmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlatch_p1_hi out_n_hi out_p_hi vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlatch_p2_hi out_p_hi out_n_hi vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npre1_hi out_n_hi clk vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npre2_hi out_p_hi clk vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npre3_hi drain_p_hi clk vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npre4_hi drain_n_hi clk vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* hold latch hi
* buffer the outputs so the latch state does not load one side and add hysteresis
Nbuf_set_n_hi set_hi out_n_hi vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbuf_set_p_hi set_hi out_n_hi vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbuf_reset_n_hi reset_hi out_p_hi vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbuf_reset_p_hi reset_hi out_p_hi vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_na_hi q_hi reset_hi vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_nb_hi q_hi q_b_hi vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_pa_hi q_stack_hi reset_hi vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_pb_hi q_hi q_b_hi q_stack_hi vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_b_na_hi q_b_hi set_hi vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_b_nb_hi q_b_hi q_hi vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_b_pa_hi q_b_stack_hi set_hi vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_b_pb_hi q_b_hi q_hi q_b_stack_hi vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nout_n_hi above q_b_hi vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nout_p_hi above q_b_hi vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* comparator lo
* pmos inputs, because an nmos pair near 0.17 V does not resolve at ss and -40 C
* sized as the upper comparator, for the same offset
Ntail_lo tail_lo clk_b vdd vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ninp_lo drain_p_lo sense tail_lo vdd pmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Ninn_lo drain_n_lo ref_lo tail_lo vdd pmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nlatch_p1_lo out_n_lo out_p_lo drain_p_lo vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlatch_p2_lo out_p_lo out_n_lo drain_n_lo vdd pmos_lvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nlatch_n1_lo out_n_lo out_p_lo vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nlatch_n2_lo out_p_lo out_n_lo vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Npre1_lo out_n_lo clk_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npre2_lo out_p_lo clk_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npre3_lo drain_p_lo clk_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npre4_lo drain_n_lo clk_b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* hold latch lo
Nbuf_set_n_lo set_lo out_n_lo vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbuf_set_p_lo set_lo out_n_lo vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbuf_reset_n_lo reset_lo out_p_lo vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbuf_reset_p_lo reset_lo out_p_lo vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_na_lo q_lo set_lo q_stack_lo vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_nb_lo q_stack_lo q_b_lo vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_pa_lo q_lo set_lo vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_pb_lo q_lo q_b_lo vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_b_na_lo q_b_lo reset_lo q_b_stack_lo vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_b_nb_lo q_b_stack_lo q_lo vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_b_pa_lo q_b_lo reset_lo vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nq_b_pb_lo q_b_lo q_lo vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nout_n_lo below q_b_lo vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nout_p_lo below q_b_lo vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* trip select
* while trip_low is high the upper comparator reads the 30% tap, so that one comparator's offset serves both trips.
* its 20 fF stays on the gate, since behind the switch the gate took the kick alone and the 75% threshold moved by
* more than 80 mV. placed last, so that the seeded mismatch draws of the devices above keep their values
Ntrip_n trip_low_b trip_low vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ntrip_p trip_low_b trip_low vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsel_window_n ref_window trip_low_b ref_hi vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsel_window_p ref_window trip_low ref_hi vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsel_trip_n tap30 trip_low ref_hi vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsel_trip_p tap30 trip_low_b ref_hi vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

Cw_tap75 tap75 vss {cwire}
Cw_tap70 tap70 vss {cwire}
Cw_tap30 tap30 vss {cwire}
Cw_tap25 tap25 vss {cwire}
Cw_rearm_b rearm_b vss {cwire}
Cw_ref_window ref_window vss {cwire}
Cw_trip_low_b trip_low_b vss {cwire}
Cw_ref_hi ref_hi vss {cwire}
Cw_ref_lo ref_lo vss {cwire}
Cw_sense sense vss {cwire}
Cw_clk_b clk_b vss {cwire}
Cw_clk clk vss {cwire}
Cw_tail_hi tail_hi vss {cwire}
Cw_drain_p_hi drain_p_hi vss {cwire}
Cw_drain_n_hi drain_n_hi vss {cwire}
Cw_out_n_hi out_n_hi vss {cwire}
Cw_out_p_hi out_p_hi vss {cwire}
Cw_set_hi set_hi vss {cwire}
Cw_reset_hi reset_hi vss {cwire}
Cw_q_hi q_hi vss {cwire}
Cw_q_b_hi q_b_hi vss {cwire}
Cw_q_stack_hi q_stack_hi vss {cwire}
Cw_q_b_stack_hi q_b_stack_hi vss {cwire}
Cw_tail_lo tail_lo vss {cwire}
Cw_drain_p_lo drain_p_lo vss {cwire}
Cw_drain_n_lo drain_n_lo vss {cwire}
Cw_out_n_lo out_n_lo vss {cwire}
Cw_out_p_lo out_p_lo vss {cwire}
Cw_set_lo set_lo vss {cwire}
Cw_reset_lo reset_lo vss {cwire}
Cw_q_lo q_lo vss {cwire}
Cw_q_b_lo q_b_lo vss {cwire}
Cw_q_stack_lo q_stack_lo vss {cwire}
Cw_q_b_stack_lo q_b_stack_lo vss {cwire}
.ends window_comp
