* band drivers into the running ring
.include $header
.include $netlist
.options method=trap abstol=1e-9 vntol=1e-5

Vdd vdd 0 {vdd}

* band code through its source resistance, and the fine control at mid-rail
$sources
Vvctrl vctrl_source 0 {vdd/2}
Rvctrl vctrl_source vctrl 1k

Xdrive vdd 0 band_in6 band_in5 band_in4 band_in3 band_in2 band_in1 band_in0 band6 band5 band4 band3 band2 band1 band0
+ band_drive
Xring vdd 0 vctrl band6 band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring

* wire loads of the nets between blocks
Cw_band_in6 band_in6 0 {cwire}
Cw_band_in5 band_in5 0 {cwire}
Cw_band_in4 band_in4 0 {cwire}
Cw_band_in3 band_in3 0 {cwire}
Cw_band_in2 band_in2 0 {cwire}
Cw_band_in1 band_in1 0 {cwire}
Cw_band_in0 band_in0 0 {cwire}
Cw_band6 band6 0 {cwire}
Cw_band5 band5 0 {cwire}
Cw_band4 band4 0 {cwire}
Cw_band3 band3 0 {cwire}
Cw_band2 band2 0 {cwire}
Cw_band1 band1 0 {cwire}
Cw_band0 band0 0 {cwire}
Cw_p0 p0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_p4 p4 0 {cwire}
Cw_p5 p5 0 {cwire}
Cw_p6 p6 0 {cwire}
Cw_p7 p7 0 {cwire}
Cw_vctrl vctrl 0 {cwire}

* start from a running state, since the ring's bias point is metastable
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)={vdd} v(p5)={vdd} v(p6)={vdd} v(p7)={vdd}

.tran 0.5p $stop 0 0.5p uic
.control
run
wrdata $wave $vectors
.endc
.end
