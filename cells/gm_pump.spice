.subckt gm_pump vdd vss hold_p hold_n pump_en gain1 gain0 steer_up steer_dn preset vbias vctrl zero

* control
Npp1 preset_b preset vdd vdd pmos_rvt l=20n nfin=1
Nnp1 preset_b preset vss vss nmos_rvt l=20n nfin=1
Npp2 preset_on preset_b vdd vdd pmos_rvt l=20n nfin=8
Nnp2 preset_on preset_b vss vss nmos_rvt l=20n nfin=8

Npe1 en_b pump_en vdd vdd pmos_rvt l=20n nfin=2
Npe2 en_b preset_b vdd vdd pmos_rvt l=20n nfin=2
Nne1 en_b pump_en ne vss nmos_rvt l=20n nfin=2
Nne2 ne preset_b vss vss nmos_rvt l=20n nfin=2
Npe3 en en_b vdd vdd pmos_rvt l=20n nfin=2
Nne3 en en_b vss vss nmos_rvt l=20n nfin=2

* degenerated pseudo-differential inputs
* 3, 2 and 4 fins a side: 20, 33, 47 and 60 uS over the gain codes, set by the resistors
Nin0 dn hold_n sn0 vss nmos_slvt l=20n nfin=3
Rin0 sn0 vss {40k*rscale}
Nin1 dn hold_n sn1 vss nmos_slvt l=20n nfin=2
Rin1 sn1 gn1 {47k*rscale}
Ngn1 gn1 gain0 vss vss nmos_rvt l=20n nfin=4
Nin2 dn hold_n sn2 vss nmos_slvt l=20n nfin=4
Rin2 sn2 gn2 {21.6k*rscale}
Ngn2 gn2 gain1 vss vss nmos_rvt l=20n nfin=4

Nip0 dp hold_p sp0 vss nmos_slvt l=20n nfin=3
Rip0 sp0 vss {40k*rscale}
Nip1 dp hold_p sp1 vss nmos_slvt l=20n nfin=2
Rip1 sp1 gp1 {47k*rscale}
Ngp1 gp1 gain0 vss vss nmos_rvt l=20n nfin=4
Nip2 dp hold_p sp2 vss nmos_slvt l=20n nfin=4
Rip2 sp2 gp2 {21.6k*rscale}
Ngp2 gp2 gain1 vss vss nmos_rvt l=20n nfin=4

* mirrors
Npm1 dn dn vdd vdd pmos_lvt l=20n nfin=4
Npm2 y dn vdd vdd pmos_lvt l=20n nfin=4
Npm3 dp dp vdd vdd pmos_lvt l=20n nfin=4
Npm4 z dp vdd vdd pmos_lvt l=20n nfin=4
Nnm1 z z vss vss nmos_lvt l=20n nfin=4
Nnm2 x z vss vss nmos_lvt l=20n nfin=4

* output switches
* x is lifted and y lowered while off, so both switches see a reverse gate bias from vctrl and leak little at 125 C
Npo vctrl en_b y vdd pmos_rvt l=20n nfin=4
Nny y en_b vss vss nmos_rvt l=20n nfin=2
Nno vctrl en x vss nmos_rvt l=20n nfin=4
Npx x en vdd vdd pmos_rvt l=20n nfin=2

* steering down
Nsd1 zero steer_dn a vss nmos_rvt l=20n nfin=4
Nsd2 a vbias c vss nmos_rvt l=20n nfin=5
Nsd3 c steer_dn f vss nmos_rvt l=20n nfin=8
Nsd4 f preset_b vss vss nmos_rvt l=20n nfin=8
Nsd5 a steer_dn vdd vdd pmos_rvt l=20n nfin=1

* steering up
Nsu1 up_b steer_up vdd vdd pmos_rvt l=20n nfin=1
Nsu2 up_b preset_b vdd vdd pmos_rvt l=20n nfin=1
Nsu3 up_b steer_up nu vss nmos_rvt l=20n nfin=1
Nsu4 nu preset_b vss vss nmos_rvt l=20n nfin=1
Nsu5 gu vbias vss vss nmos_rvt l=20n nfin=1
Nsu6 gu gu vdd vdd pmos_rvt l=20n nfin=2
Nsu7 h up_b vdd vdd pmos_rvt l=20n nfin=8
Nsu8 b gu h vdd pmos_rvt l=20n nfin=10
Nsu9 zero up_b b vdd pmos_rvt l=20n nfin=3
Nsu10 b up_b vss vss nmos_rvt l=20n nfin=1

* preset source
* m rises to vdd when the footer is off, so the pass device is reverse biased and the divider draws no current.
* only zero is driven and vctrl follows through the filter resistor, since a second pass device would double the leakage in lock.
Rmu vdd m {250*rscale}
Rmd m md {220*rscale}
Nmd md preset_on vss vss nmos_rvt l=20n nfin=200
* 32 fins: gate leakage at 75% of vdd stays under 100 pA at tt
Nmz zero preset_on m vss nmos_rvt l=20n nfin=32

Cw_preset_b preset_b vss {cwire}
Cw_preset_on preset_on vss {cwire}
Cw_en_b en_b vss {cwire}
Cw_en en vss {cwire}
Cw_ne ne vss {cwire}
Cw_dn dn vss {cwire}
Cw_dp dp vss {cwire}
Cw_sn0 sn0 vss {cwire}
Cw_sn1 sn1 vss {cwire}
Cw_sn2 sn2 vss {cwire}
Cw_gn1 gn1 vss {cwire}
Cw_gn2 gn2 vss {cwire}
Cw_sp0 sp0 vss {cwire}
Cw_sp1 sp1 vss {cwire}
Cw_sp2 sp2 vss {cwire}
Cw_gp1 gp1 vss {cwire}
Cw_gp2 gp2 vss {cwire}
Cw_x x vss {cwire}
Cw_y y vss {cwire}
Cw_z z vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
Cw_c c vss {cwire}
Cw_f f vss {cwire}
Cw_h h vss {cwire}
Cw_gu gu vss {cwire}
Cw_nu nu vss {cwire}
Cw_up_b up_b vss {cwire}
Cw_m m vss {cwire}
Cw_md md vss {cwire}
.ends gm_pump
