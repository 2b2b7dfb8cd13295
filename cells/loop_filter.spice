.subckt loop_filter vdd vss vctrl zero
R1 vctrl zero {20k*rscale}
C1 zero vss {9.4p*cscale}
C2 vctrl vss {0.24p*cscale}
.ends loop_filter
