.subckt drift_step vdd vss step_up step_dn step_size6 step_size5 step_size4 step_size3 step_size2 step_size1 step_size0 vbias vctrl zero

* pulse buffers
* up_b and dn carry the pulse to every bit's switch gate and to the split pairs
Nup_inv_p up_in_b step_up vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_inv_n up_in_b step_up vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_buf_p up up_in_b vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_buf_n up up_in_b vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_drive_p up_b up vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nup_drive_n up_b up vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndn_inv_p dn_b step_dn vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_inv_n dn_b step_dn vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_drive_p dn dn_b vdd vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndn_drive_n dn dn_b vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}

* reference branch
* a copy of the steering-down source and its stack, so the step current is set by fin ratios to the
* current that makes the test charge
Nref_source up_gate vbias ref_tail vss nmos_rvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nref_enable ref_tail vdd ref_foot vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nref_foot ref_foot vdd vss vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
* 17 fins against 5 a unit rather than 16, since at this current density the sources' higher drain voltage
* adds about 6%. A code is then about 5.5 uA, and 64 codes over one cycle give the 20-cycle test charge
Nup_diode up_gate up_gate vdd vdd pmos_lvt l=20n nfin=17 asej={jarea(17)} adej={jarea(17)} psej={jperim(17)} pdej={jperim(17)}
Cup_gate up_gate vdd {50f*cscale}
* the copy and the sinks both run at a higher drain voltage than the diodes they follow, which puts the
* down unit about 13% above the up unit at this density; 15 fins into 17 takes it back
Ndn_copy dn_gate up_gate vdd vdd pmos_lvt l=20n nfin=15 asej={jarea(15)} adej={jarea(15)} psej={jperim(15)} pdej={jperim(15)}
Ndn_diode dn_gate dn_gate vss vss nmos_lvt l=20n nfin=17 asej={jarea(17)} adej={jarea(17)} psej={jperim(17)} pdej={jperim(17)}
Cdn_gate dn_gate vss {50f*cscale}

* code select
* pass gates hand the pulse to a bit's switch, or hold the switch off, so no gate has a stack node
* that floats while the pulse is low, and a code change with the pulse low moves no switch gate
Nbit0_inv_p bit0_b step_size0 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit0_inv_n bit0_b step_size0 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit1_inv_p bit1_b step_size1 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit1_inv_n bit1_b step_size1 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit2_inv_p bit2_b step_size2 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit2_inv_n bit2_b step_size2 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit3_inv_p bit3_b step_size3 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit3_inv_n bit3_b step_size3 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit4_inv_p bit4_b step_size4 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit4_inv_n bit4_b step_size4 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit5_inv_p bit5_b step_size5 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit5_inv_n bit5_b step_size5 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit6_inv_p bit6_b step_size6 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nbit6_inv_n bit6_b step_size6 vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_pass0_n up_b step_size0 up_on0_b vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_pass0_p up_b bit0_b up_on0_b vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_hold0 up_on0_b step_size0 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_pass1_n up_b step_size1 up_on1_b vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_pass1_p up_b bit1_b up_on1_b vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_hold1 up_on1_b step_size1 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_pass2_n up_b step_size2 up_on2_b vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_pass2_p up_b bit2_b up_on2_b vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_hold2 up_on2_b step_size2 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_pass3_n up_b step_size3 up_on3_b vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_pass3_p up_b bit3_b up_on3_b vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Nup_hold3 up_on3_b step_size3 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_pass4_n up_b step_size4 up_on4_b vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nup_pass4_p up_b bit4_b up_on4_b vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Nup_hold4 up_on4_b step_size4 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_pass5_n up_b step_size5 up_on5_b vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nup_pass5_p up_b bit5_b up_on5_b vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Nup_hold5 up_on5_b step_size5 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Nup_pass6_n up_b step_size6 up_on6_b vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nup_pass6_p up_b bit6_b up_on6_b vdd pmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Nup_hold6 up_on6_b step_size6 vdd vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_pass0_n dn step_size0 dn_on0 vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_pass0_p dn bit0_b dn_on0 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_hold0 dn_on0 bit0_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_pass1_n dn step_size1 dn_on1 vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_pass1_p dn bit1_b dn_on1 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_hold1 dn_on1 bit1_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_pass2_n dn step_size2 dn_on2 vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_pass2_p dn bit2_b dn_on2 vdd pmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_hold2 dn_on2 bit2_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_pass3_n dn step_size3 dn_on3 vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_pass3_p dn bit3_b dn_on3 vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_hold3 dn_on3 bit3_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_pass4_n dn step_size4 dn_on4 vss nmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndn_pass4_p dn bit4_b dn_on4 vdd pmos_rvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)}
Ndn_hold4 dn_on4 bit4_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_pass5_n dn step_size5 dn_on5 vss nmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndn_pass5_p dn bit5_b dn_on5 vdd pmos_rvt l=20n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)}
Ndn_hold5 dn_on5 bit5_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}
Ndn_pass6_n dn step_size6 dn_on6 vss nmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Ndn_pass6_p dn bit6_b dn_on6 vdd pmos_rvt l=20n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)}
Ndn_hold6 dn_on6 bit6_b vss vss nmos_rvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)}

* up sources
* 5 fins a unit at the diode's current density. Each switch sits on the drain side, so the
* source holds its drain at vdd while off, and has the width of its source so every bit sees the same drop
Nup_source0 up_mid0 up_gate vdd vdd pmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nup_switch0 up_sum up_on0_b up_mid0 vdd pmos_rvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Nup_source1 up_mid1 up_gate vdd vdd pmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Nup_switch1 up_sum up_on1_b up_mid1 vdd pmos_rvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Nup_source2 up_mid2 up_gate vdd vdd pmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Nup_switch2 up_sum up_on2_b up_mid2 vdd pmos_rvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Nup_source3 up_mid3 up_gate vdd vdd pmos_lvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}
Nup_switch3 up_sum up_on3_b up_mid3 vdd pmos_rvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}
Nup_source4 up_mid4 up_gate vdd vdd pmos_lvt l=20n nfin=80 asej={jarea(80)} adej={jarea(80)} psej={jperim(80)} pdej={jperim(80)}
Nup_switch4 up_sum up_on4_b up_mid4 vdd pmos_rvt l=20n nfin=80 asej={jarea(80)} adej={jarea(80)} psej={jperim(80)} pdej={jperim(80)}
Nup_source5 up_mid5 up_gate vdd vdd pmos_lvt l=20n nfin=160 asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)}
Nup_switch5 up_sum up_on5_b up_mid5 vdd pmos_rvt l=20n nfin=160 asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)}
Nup_source6 up_mid6 up_gate vdd vdd pmos_lvt l=20n nfin=320 asej={jarea(320)} adej={jarea(320)} psej={jperim(320)} pdej={jperim(320)}
Nup_switch6 up_sum up_on6_b up_mid6 vdd pmos_rvt l=20n nfin=320 asej={jarea(320)} adej={jarea(320)} psej={jperim(320)} pdej={jperim(320)}

* down sinks
Ndn_sink0 dn_mid0 dn_gate vss vss nmos_lvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Ndn_switch0 dn_sum dn_on0 dn_mid0 vss nmos_rvt l=20n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)}
Ndn_sink1 dn_mid1 dn_gate vss vss nmos_lvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Ndn_switch1 dn_sum dn_on1 dn_mid1 vss nmos_rvt l=20n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)}
Ndn_sink2 dn_mid2 dn_gate vss vss nmos_lvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Ndn_switch2 dn_sum dn_on2 dn_mid2 vss nmos_rvt l=20n nfin=20 asej={jarea(20)} adej={jarea(20)} psej={jperim(20)} pdej={jperim(20)}
Ndn_sink3 dn_mid3 dn_gate vss vss nmos_lvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}
Ndn_switch3 dn_sum dn_on3 dn_mid3 vss nmos_rvt l=20n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)}
Ndn_sink4 dn_mid4 dn_gate vss vss nmos_lvt l=20n nfin=80 asej={jarea(80)} adej={jarea(80)} psej={jperim(80)} pdej={jperim(80)}
Ndn_switch4 dn_sum dn_on4 dn_mid4 vss nmos_rvt l=20n nfin=80 asej={jarea(80)} adej={jarea(80)} psej={jperim(80)} pdej={jperim(80)}
Ndn_sink5 dn_mid5 dn_gate vss vss nmos_lvt l=20n nfin=160 asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)}
Ndn_switch5 dn_sum dn_on5 dn_mid5 vss nmos_rvt l=20n nfin=160 asej={jarea(160)} adej={jarea(160)} psej={jperim(160)} pdej={jperim(160)}
Ndn_sink6 dn_mid6 dn_gate vss vss nmos_lvt l=20n nfin=320 asej={jarea(320)} adej={jarea(320)} psej={jperim(320)} pdej={jperim(320)}
Ndn_switch6 dn_sum dn_on6 dn_mid6 vss nmos_rvt l=20n nfin=320 asej={jarea(320)} adej={jarea(320)} psej={jperim(320)} pdej={jperim(320)}

* split into zero and vctrl
* 78 to 2 fins follows C1 to C2, so both nodes move together and R carries no current afterwards.
* The up pair is pmos and the down pair nmos, so each conducts from its summing node with full gate drive
Nup_split_zero zero up_b up_sum vdd pmos_rvt l=20n nfin=78 asej={jarea(78)} adej={jarea(78)} psej={jperim(78)} pdej={jperim(78)}
Nup_split_vctrl vctrl up_b up_sum vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_split_zero zero dn dn_sum vss nmos_rvt l=20n nfin=78 asej={jarea(78)} adej={jarea(78)} psej={jperim(78)} pdej={jperim(78)}
Ndn_split_vctrl vctrl dn dn_sum vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

* parks
* while off the up summing node is held at vss and the down one at vdd, so the split devices see a
* reverse gate bias from vctrl and zero and leak little at 125 C
Nup_park up_sum up_b vss vss nmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}
Ndn_park dn_sum dn vdd vdd pmos_rvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)}

Cw_up_in_b up_in_b vss {cwire}
Cw_up up vss {cwire}
Cw_up_b up_b vss {cwire}
Cw_dn_b dn_b vss {cwire}
Cw_dn dn vss {cwire}
Cw_ref_tail ref_tail vss {cwire}
Cw_ref_foot ref_foot vss {cwire}
Cw_up_gate up_gate vss {cwire}
Cw_dn_gate dn_gate vss {cwire}
Cw_bit0_b bit0_b vss {cwire}
Cw_bit1_b bit1_b vss {cwire}
Cw_bit2_b bit2_b vss {cwire}
Cw_bit3_b bit3_b vss {cwire}
Cw_bit4_b bit4_b vss {cwire}
Cw_bit5_b bit5_b vss {cwire}
Cw_bit6_b bit6_b vss {cwire}
Cw_up_on0_b up_on0_b vss {cwire}
Cw_up_on1_b up_on1_b vss {cwire}
Cw_up_on2_b up_on2_b vss {cwire}
Cw_up_on3_b up_on3_b vss {cwire}
Cw_up_on4_b up_on4_b vss {cwire}
Cw_up_on5_b up_on5_b vss {cwire}
Cw_up_on6_b up_on6_b vss {cwire}
Cw_dn_on0 dn_on0 vss {cwire}
Cw_dn_on1 dn_on1 vss {cwire}
Cw_dn_on2 dn_on2 vss {cwire}
Cw_dn_on3 dn_on3 vss {cwire}
Cw_dn_on4 dn_on4 vss {cwire}
Cw_dn_on5 dn_on5 vss {cwire}
Cw_dn_on6 dn_on6 vss {cwire}
Cw_up_mid0 up_mid0 vss {cwire}
Cw_up_mid1 up_mid1 vss {cwire}
Cw_up_mid2 up_mid2 vss {cwire}
Cw_up_mid3 up_mid3 vss {cwire}
Cw_up_mid4 up_mid4 vss {cwire}
Cw_up_mid5 up_mid5 vss {cwire}
Cw_up_mid6 up_mid6 vss {cwire}
Cw_dn_mid0 dn_mid0 vss {cwire}
Cw_dn_mid1 dn_mid1 vss {cwire}
Cw_dn_mid2 dn_mid2 vss {cwire}
Cw_dn_mid3 dn_mid3 vss {cwire}
Cw_dn_mid4 dn_mid4 vss {cwire}
Cw_dn_mid5 dn_mid5 vss {cwire}
Cw_dn_mid6 dn_mid6 vss {cwire}
Cw_up_sum up_sum vss {cwire}
Cw_dn_sum dn_sum vss {cwire}
.ends drift_step
