.subckt ring_model vdd vss vctrl band6 band5 band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7
+ fband=4e9 kvco=300e6 vlock=0.35 phase0=0 sharpness=3 rout=300

* phase in cycles, integrated on a 1 F node
Bfreq vss cycles I={fband}+{kvco}*(v(vctrl,vss)-{vlock})
Cphase cycles vss 1 ic={phase0}
Rleak cycles vss 1e12

* eight phases through a driver resistance
Bp0 d0 vss V=v(vdd,vss)*0.5*(1+tanh({sharpness}*sin(6.283185307*(v(cycles)-0/8))))
Bp1 d1 vss V=v(vdd,vss)*0.5*(1+tanh({sharpness}*sin(6.283185307*(v(cycles)-1/8))))
Bp2 d2 vss V=v(vdd,vss)*0.5*(1+tanh({sharpness}*sin(6.283185307*(v(cycles)-2/8))))
Bp3 d3 vss V=v(vdd,vss)*0.5*(1+tanh({sharpness}*sin(6.283185307*(v(cycles)-3/8))))
Bp4 d4 vss V=v(vdd,vss)*0.5*(1+tanh({sharpness}*sin(6.283185307*(v(cycles)-4/8))))
Bp5 d5 vss V=v(vdd,vss)*0.5*(1+tanh({sharpness}*sin(6.283185307*(v(cycles)-5/8))))
Bp6 d6 vss V=v(vdd,vss)*0.5*(1+tanh({sharpness}*sin(6.283185307*(v(cycles)-6/8))))
Bp7 d7 vss V=v(vdd,vss)*0.5*(1+tanh({sharpness}*sin(6.283185307*(v(cycles)-7/8))))
R0 d0 p0 {rout}
R1 d1 p1 {rout}
R2 d2 p2 {rout}
R3 d3 p3 {rout}
R4 d4 p4 {rout}
R5 d5 p5 {rout}
R6 d6 p6 {rout}
R7 d7 p7 {rout}
.ends ring_model
