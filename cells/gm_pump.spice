.subckt gm_pump vdd vss hold_p hold_n pump_pulse pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero

* preset and pump enables
* the pulse acts only with pump_en high and the preset off
Npreset_inv_p preset_b preset vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npreset_inv_n preset_b preset vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Npreset_drive_p preset_on preset_b vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Npreset_drive_n preset_on preset_b vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

Nenable_nand_p1 enable_b pump_pulse vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nenable_nand_p2 enable_b preset_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nenable_nand_p3 enable_b pump_en vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nenable_nand_n1 enable_b pump_pulse enable_stack vss nmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Nenable_nand_n2 enable_stack preset_b enable_stack2 vss nmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Nenable_nand_n3 enable_stack2 pump_en vss vss nmos_rvt l=20n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)}
Nenable_inv_p enable enable_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nenable_inv_n enable enable_b vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* gain decode
* thermometer enables, so the four codes can step geometrically. Pass gates select gain0 or a rail
* by gain1, since a static gate's stack node floats for one input and the operating point at ff
* and -40 C then fails.
Ncode2_inv_p code2_b gain1 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode2_inv_n code2_b gain1 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode2_buf_p code2 code2_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncode2_buf_n code2 code2_b vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

Ncode1_pass_n gain0 code2_b code1_select vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode1_pass_p gain0 gain1 code1_select vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode1_high code1_select code2_b vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode1_inv_p code1_b code1_select vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode1_inv_n code1_b code1_select vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode1_buf_p code1 code1_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncode1_buf_n code1 code1_b vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

Ncode3_pass_n gain0 gain1 code3_select vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode3_pass_p gain0 code2_b code3_select vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode3_low code3_select code2_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode3_inv_p code3_b code3_select vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode3_inv_n code3_b code3_select vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ncode3_buf_p code3 code3_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ncode3_buf_n code3 code3_b vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* input segments
* slvt pairs degenerated about four times their own 1/gm, so gm follows the resistors.
* gm goes with 1/R: 16, 7, 9 and 13 fins at 335 kohm-fins give 1, 1.44, 2.0 and 2.8 over the codes.
* 335 kohm-fins, not 464: junction capacitance and the stacked mirrors slow the taps and the pump,
* which took 12 to 24% and then 17% more of Q'
Nin_n_base sum_n_base hold_n src_n_base vss nmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Rin_n_base src_n_base vss {20.95k*rscale}
Nin_n_code1 sum_n_code1 hold_n src_n_code1 vss nmos_slvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)}
Rin_n_code1 src_n_code1 vss {47.94k*rscale}
Nin_n_code2 sum_n_code2 hold_n src_n_code2 vss nmos_slvt l=20n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}
Rin_n_code2 src_n_code2 vss {37.31k*rscale}
Nin_n_code3 sum_n_code3 hold_n src_n_code3 vss nmos_slvt l=20n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)}
Rin_n_code3 src_n_code3 vss {25.8k*rscale}

Nin_p_base sum_p_base hold_p src_p_base vss nmos_slvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Rin_p_base src_p_base vss {20.95k*rscale}
Nin_p_code1 sum_p_code1 hold_p src_p_code1 vss nmos_slvt l=20n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)}
Rin_p_code1 src_p_code1 vss {47.94k*rscale}
Nin_p_code2 sum_p_code2 hold_p src_p_code2 vss nmos_slvt l=20n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)}
Rin_p_code2 src_p_code2 vss {37.31k*rscale}
Nin_p_code3 sum_p_code3 hold_p src_p_code3 vss nmos_slvt l=20n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)}
Rin_p_code3 src_p_code3 vss {25.8k*rscale}

* segment switches
* 8 fins. The base switch is always on, so every segment sees the same drain drop.
Nseg_n_base sum_n vdd sum_n_base vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nseg_n_code1 sum_n code1 sum_n_code1 vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nseg_n_code2 sum_n code2 sum_n_code2 vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nseg_n_code3 sum_n code3 sum_n_code3 vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nseg_p_base sum_p vdd sum_p_base vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nseg_p_code1 sum_p code1 sum_p_code1 vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nseg_p_code2 sum_p code2 sum_p_code2 vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nseg_p_code3 sum_p code3 sum_p_code3 vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* segment parks
* a segment that is off draws its current from vdd instead, so its drain is defined and the holds
* see the same input load at every code
Npark_n_code1 sum_n_code1 code1 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npark_n_code2 sum_n_code2 code2 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npark_n_code3 sum_n_code3 code3 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npark_p_code1 sum_p_code1 code1 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npark_p_code2 sum_p_code2 code2 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Npark_p_code3 sum_p_code3 code3 vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* mirrors
* three stacked slvt devices a side, so a threshold offset moves the mirror ratio by about 15% rather
* than 46%. Deeper stacks settle too slowly after the track window and lose Q'
Nmirror_n_diode_1 mirror_n_diode_1 sum_n vdd vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmirror_n_diode_2 mirror_n_diode_2 sum_n mirror_n_diode_1 vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmirror_n_diode_3 sum_n sum_n mirror_n_diode_2 vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmirror_n_out_1 mirror_n_out_1 sum_n vdd vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmirror_n_out_2 mirror_n_out_2 sum_n mirror_n_out_1 vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmirror_n_out_3 up_source sum_n mirror_n_out_2 vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmirror_p_diode_1 mirror_p_diode_1 sum_p vdd vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmirror_p_diode_2 mirror_p_diode_2 sum_p mirror_p_diode_1 vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmirror_p_diode_3 sum_p sum_p mirror_p_diode_2 vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmirror_p_out_1 mirror_p_out_1 sum_p vdd vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmirror_p_out_2 mirror_p_out_2 sum_p mirror_p_out_1 vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nmirror_p_out_3 sink_diode sum_p mirror_p_out_2 vdd pmos_slvt l=20n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)}
Nsink_diode_1 sink_diode_1 sink_diode vss vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsink_diode_2 sink_diode_2 sink_diode sink_diode_1 vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsink_diode_3 sink_diode sink_diode sink_diode_2 vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsink_out_1 sink_out_1 sink_diode vss vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsink_out_2 sink_out_2 sink_diode sink_out_1 vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsink_out_3 down_source sink_diode sink_out_2 vss nmos_slvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* output switches
* 4 fins. While off, the mirror currents run into diodes that hold up_source and down_source near
* mid-rail, so the stacked mirrors stay in saturation and no stack node has to recharge at each pulse
Nup_switch vctrl enable_b up_source vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nup_park up_source enable_b up_dump vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nup_dump up_dump up_dump vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndown_switch vctrl enable down_source vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndown_park down_source enable down_dump vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndown_dump down_dump down_dump vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}

* steering down
* 5 fins at vbias: about 16 uA
Nsteer_dn_switch zero steer_dn steer_dn_drain vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nsteer_dn_source steer_dn_drain vbias steer_dn_tail vss nmos_rvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nsteer_dn_enable steer_dn_tail steer_dn steer_dn_foot vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsteer_dn_preset steer_dn_foot preset_b vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsteer_dn_park steer_dn_drain steer_dn vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* steering up
* a 1-fin reference into a 2-fin diode, copied by 10 fins: about 16 uA
Nsteer_up_nand_p1 steer_up_b steer_up vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsteer_up_nand_p2 steer_up_b preset_b vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsteer_up_nand_n1 steer_up_b steer_up steer_up_stack vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsteer_up_nand_n2 steer_up_stack preset_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsteer_up_ref steer_up_gate vbias vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nsteer_up_diode steer_up_gate steer_up_gate vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nsteer_up_head steer_up_head steer_up_b vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nsteer_up_source steer_up_drain steer_up_gate steer_up_head vdd pmos_rvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Nsteer_up_switch zero steer_up_b steer_up_drain vdd pmos_rvt l=20n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)}
Nsteer_up_park steer_up_drain steer_up_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* preset source
* preset_mid rises to vdd when the foot is off, so both pass devices are reverse biased and the divider
* draws no current
Rpreset_top vdd preset_mid {250*rscale}
Rpreset_bottom preset_mid preset_foot {220*rscale}
Npreset_foot preset_foot preset_on vss vss nmos_rvt l=20n nfin=200 asej={jarea(200)} adej={jarea(200)} psej={jperim(200)} pdej={jperim(200)}
Npreset_pass_zero zero preset_on preset_mid vss nmos_rvt l=20n nfin=200 asej={jarea(200)} adej={jarea(200)} psej={jperim(200)} pdej={jperim(200)}
Npreset_pass_vctrl vctrl preset_on preset_mid vss nmos_rvt l=20n nfin=200 asej={jarea(200)} adej={jarea(200)} psej={jperim(200)} pdej={jperim(200)}

Cw_preset_b preset_b vss {cwire}
Cw_preset_on preset_on vss {cwire}
Cw_enable_b enable_b vss {cwire}
Cw_enable enable vss {cwire}
Cw_enable_stack enable_stack vss {cwire}
Cw_enable_stack2 enable_stack2 vss {cwire}
Cw_code1_select code1_select vss {cwire}
Cw_code1_b code1_b vss {cwire}
Cw_code1 code1 vss {cwire}
Cw_code2_b code2_b vss {cwire}
Cw_code2 code2 vss {cwire}
Cw_code3_select code3_select vss {cwire}
Cw_code3_b code3_b vss {cwire}
Cw_code3 code3 vss {cwire}
Cw_src_n_base src_n_base vss {cwire}
Cw_src_n_code1 src_n_code1 vss {cwire}
Cw_src_n_code2 src_n_code2 vss {cwire}
Cw_src_n_code3 src_n_code3 vss {cwire}
Cw_src_p_base src_p_base vss {cwire}
Cw_src_p_code1 src_p_code1 vss {cwire}
Cw_src_p_code2 src_p_code2 vss {cwire}
Cw_src_p_code3 src_p_code3 vss {cwire}
Cw_sum_n_base sum_n_base vss {cwire}
Cw_sum_n_code1 sum_n_code1 vss {cwire}
Cw_sum_n_code2 sum_n_code2 vss {cwire}
Cw_sum_n_code3 sum_n_code3 vss {cwire}
Cw_sum_p_base sum_p_base vss {cwire}
Cw_sum_p_code1 sum_p_code1 vss {cwire}
Cw_sum_p_code2 sum_p_code2 vss {cwire}
Cw_sum_p_code3 sum_p_code3 vss {cwire}
Cw_sum_n sum_n vss {cwire}
Cw_sum_p sum_p vss {cwire}
Cw_up_source up_source vss {cwire}
Cw_down_source down_source vss {cwire}
Cw_sink_diode sink_diode vss {cwire}
Cw_steer_dn_drain steer_dn_drain vss {cwire}
Cw_steer_dn_tail steer_dn_tail vss {cwire}
Cw_steer_dn_foot steer_dn_foot vss {cwire}
Cw_steer_up_b steer_up_b vss {cwire}
Cw_steer_up_stack steer_up_stack vss {cwire}
Cw_steer_up_gate steer_up_gate vss {cwire}
Cw_steer_up_head steer_up_head vss {cwire}
Cw_steer_up_drain steer_up_drain vss {cwire}
Cw_preset_mid preset_mid vss {cwire}
Cw_preset_foot preset_foot vss {cwire}
Cw_mirror_n_diode_1 mirror_n_diode_1 vss {cwire}
Cw_mirror_n_diode_2 mirror_n_diode_2 vss {cwire}
Cw_mirror_n_out_1 mirror_n_out_1 vss {cwire}
Cw_mirror_n_out_2 mirror_n_out_2 vss {cwire}
Cw_mirror_p_diode_1 mirror_p_diode_1 vss {cwire}
Cw_mirror_p_diode_2 mirror_p_diode_2 vss {cwire}
Cw_mirror_p_out_1 mirror_p_out_1 vss {cwire}
Cw_mirror_p_out_2 mirror_p_out_2 vss {cwire}
Cw_sink_diode_1 sink_diode_1 vss {cwire}
Cw_sink_diode_2 sink_diode_2 vss {cwire}
Cw_sink_out_1 sink_out_1 vss {cwire}
Cw_sink_out_2 sink_out_2 vss {cwire}
Cw_up_dump up_dump vss {cwire}
Cw_down_dump down_dump vss {cwire}
.ends gm_pump
