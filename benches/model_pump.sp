model_pump: preset source, steering current and quiet currents on vctrl and zero
.include $header
.include $netlist
.options method=trap

* every node starts at 0 V and the supply ramps, because the operating point of the bias fails at ff
Vdd vdd 0 pwl(0 0 1n {vdd})
Xbias vdd 0 vbias bias
$pump
Xfilter vdd 0 vctrl zero loop_filter
$loads
Cw_vbias vbias 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
Cw_zero zero 0 {cwire}

* controls through 1 kohm, pump off
$controls
Vhold hold_source 0 {vdd/2}
Rhold_p hold_source hold_p 1k
Rhold_n hold_source hold_n 1k

* zero and vctrl held together by the probes, whose currents are what the cells deliver into each node
$probe
Rprobe probe zero 1e-3
Rprobe_vctrl probe vctrl_probe 1e-3
Vprobe_vctrl vctrl_probe vctrl 0

.tran 10p $stop 0 10p uic
$measures
.end
