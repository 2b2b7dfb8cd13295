# Clamped-band case beyond the counter's span

The logic bench case clamped_high scaled the whole tt ring so that M = 14 fell at code 129, and the finder read code 126.37, wrote band 127 and then raised `cal_fail`. The ring with junction areas spans 3.3 to 1 over the band, so that scale put band 0 at 11.6 GHz, and a three-period count of 1115 eighths ran past the counter's 1016 positions and wrapped to 99. The case now stretches the band's periods in proportion to the code, with band 0 kept where it is, so that the finder computes code 129 from counts inside the counter's span. It reads 128.65, clamps to band 127 and locks.
