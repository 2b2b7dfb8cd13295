.subckt pll_core vdd vss ref_in band6 band5 band4 band3 band2 band1 band0 gain1 gain0
+ pump_en steer_up steer_dn preset tdc_en cnt_en clk_cmp rearm trip_low clk_out above below
+ phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0
+ count7 count6 count5 count4 count3 count2 count1 count0
+ step_up step_dn step_size6 step_size5 step_size4 step_size3 step_size2 step_size1 step_size0

* reference and sampling pulses
Xrefbuf vdd vss ref_in ref_clk refbuf
Xpulsegen vdd vss ref_clk track track_b pump_pulse pulsegen

* sampler, pump and filter
Xsampler vdd vss tap_p tap_n track track_b hold_p hold_n sampler
Xpump vdd vss hold_p hold_n pump_pulse pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero gm_pump
Xfilter vdd vss vctrl zero loop_filter
Xdrift vdd vss step_up step_dn step_size6 step_size5 step_size4 step_size3 step_size2 step_size1 step_size0 vbias vctrl zero
+ drift_step
Xwindow vdd vss vctrl clk_cmp rearm trip_low above below window_comp
Xbias vdd vss vbias bias

* band drivers, oscillator and its loads
Xband vdd vss band6 band5 band4 band3 band2 band1 band0
+ ring_band6 ring_band5 ring_band4 ring_band3 ring_band2 ring_band1 ring_band0 band_drive
Xring vdd vss vctrl ring_band6 ring_band5 ring_band4 ring_band3 ring_band2 ring_band1 ring_band0 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xtaps vdd vss p0 p1 p2 p3 p4 p5 p6 p7 tap_p tap_n tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0 out_clk taps
Xoutbuf vdd vss out_clk clk_out outbuf

* frequency finder front end
Xflops vdd vss tdc7 tdc6 tdc5 tdc4 tdc3 tdc2 tdc1 tdc0 ref_clk tdc_en
+ phase7 phase6 phase5 phase4 phase3 phase2 phase1 phase0 tdc_flops
Xcounter vdd vss tdc0 ref_clk cnt_en count7 count6 count5 count4 count3 count2 count1 count0 tspc_counter

* wire loads
Cw_ref_clk ref_clk vss {cwire}
Cw_track track vss {cwire}
Cw_track_b track_b vss {cwire}
Cw_pump_pulse pump_pulse vss {cwire}
Cw_tap_p tap_p vss {cwire}
Cw_tap_n tap_n vss {cwire}
Cw_hold_p hold_p vss {cwire}
Cw_hold_n hold_n vss {cwire}
Cw_vbias vbias vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_ring_band6 ring_band6 vss {cwire}
Cw_ring_band5 ring_band5 vss {cwire}
Cw_ring_band4 ring_band4 vss {cwire}
Cw_ring_band3 ring_band3 vss {cwire}
Cw_ring_band2 ring_band2 vss {cwire}
Cw_ring_band1 ring_band1 vss {cwire}
Cw_ring_band0 ring_band0 vss {cwire}
Cw_zero zero vss {cwire}
Cw_out_clk out_clk vss {cwire}
Cw_p0 p0 vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_p4 p4 vss {cwire}
Cw_p5 p5 vss {cwire}
Cw_p6 p6 vss {cwire}
Cw_p7 p7 vss {cwire}
Cw_tdc0 tdc0 vss {cwire}
Cw_tdc1 tdc1 vss {cwire}
Cw_tdc2 tdc2 vss {cwire}
Cw_tdc3 tdc3 vss {cwire}
Cw_tdc4 tdc4 vss {cwire}
Cw_tdc5 tdc5 vss {cwire}
Cw_tdc6 tdc6 vss {cwire}
Cw_tdc7 tdc7 vss {cwire}
.ends pll_core
