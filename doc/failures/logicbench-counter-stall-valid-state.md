# Finder misled by a counter stuck in a state of its sequence

A logic bench run at tt and M = 16 with the counter held at band 0 in a state of its sequence, and the ring's phase slipping back, gave a band-0 count D0 near 1015 eighths, because the count wraps on the counter's 1016 positions. The finder took it for a very fast ring and wrote band 9, and the coarse FLL then stepped bands until its 1024-cycle bound raised `cal_fail` at band 25. No ring the counter can follow gives more than 115 ring cycles in three reference periods (code 0 at ff), so the finder now raises `cal_fail` in R0 for D0 above 960 eighths. The logic bench case counter_stall_valid drives that fault and sees `cal_fail` at cycle 6, raised in R0 with band 0 held; with the limit raised to 1015 the same case releases the preset and enables the pump.
