* ring oscillator with its loads
.include $header
.include $netlist
.options method=trap abstol=1e-9 vntol=1e-5

* supplies, one for each block so that each block's power can be read
Vring vdd_ring 0 {vdd}
Vtaps vdd_taps 0 {vdd}
Voutbuf vdd_outbuf 0 {vdd}
Vload vdd 0 {vdd}

* band code and fine control, each through its source resistance
$sources

* band drivers, oscillator and its next stages
Xband vdd 0 band_in6 band_in5 band_in4 band_in3 band_in2 band_in1 band_in0 band6 band5 band4 band3 band2 band1 band0
+ band_drive
Xring vdd_ring 0 vctrl band6 band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xtaps vdd_taps 0 p0 p1 p2 p3 p4 p5 p6 p7 tap_p tap_n tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0 out_clk taps
Xoutbuf vdd_outbuf 0 out_clk clk_out outbuf
Cspine clk_out 0 100f

* sampler or its stand-in, and the flop inputs
$sampler
Cflop7 tdc7 0 0.5f
Cflop6 tdc6 0 0.5f
Cflop5 tdc5 0 0.5f
Cflop4 tdc4 0 0.5f
Cflop3 tdc3 0 0.5f
Cflop2 tdc2 0 0.5f
Cflop1 tdc1 0 0.5f
Cflop0 tdc0 0 0.5f

* wire loads of the nets between blocks
Cw_p0 p0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_p4 p4 0 {cwire}
Cw_p5 p5 0 {cwire}
Cw_p6 p6 0 {cwire}
Cw_p7 p7 0 {cwire}
Cw_tdc7 tdc7 0 {cwire}
Cw_tdc6 tdc6 0 {cwire}
Cw_tdc5 tdc5 0 {cwire}
Cw_tdc4 tdc4 0 {cwire}
Cw_tdc3 tdc3 0 {cwire}
Cw_tdc2 tdc2 0 {cwire}
Cw_tdc1 tdc1 0 {cwire}
Cw_tdc0 tdc0 0 {cwire}
Cw_tap_p tap_p 0 {cwire}
Cw_tap_n tap_n 0 {cwire}
Cw_out_clk out_clk 0 {cwire}
Cw_vctrl vctrl 0 {cwire}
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

* start from a running state, since the ring's bias point is metastable
.ic v(p0)=0 v(p1)=0 v(p2)=0 v(p3)=0 v(p4)={vdd} v(p5)={vdd} v(p6)={vdd} v(p7)={vdd}

$saves
* steps above 2 ps abort on the kit's models
.tran 1p $stop 0 2p uic
$measures
.control
run
wrdata $wave $vectors
.endc
.end
