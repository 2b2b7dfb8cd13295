model_filter: impedance of the loop filter seen from vctrl
.include $header
.include $netlist

Vdd vdd 0 {vdd}
Xfilter vdd 0 vctrl zero loop_filter
Rbias vctrl 0 1e12
Iprobe 0 vctrl dc 0 ac 1

.control
ac dec 10 1e3 1e12
wrdata filter.dat v(vctrl)
.endc
.end
