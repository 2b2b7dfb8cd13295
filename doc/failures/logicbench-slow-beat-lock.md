# Lock asserted with a dead pump and a 50 kHz beat

In the logic bench case beat_50khz (tt, M = 16, provisional plant), with the pump dead and the ring held 50 kHz above 4 GHz from the end of the fine FLL, `locked` rose 1280 cycles after the pump died and fell again at the following checks. The phase code drifts only 0.41 eighth between lock checks at that beat, so over four passes the base code stays within one eighth of the first passing check's code. The lock detector now needs eight passes in a row (the `PASSES` parameter of the lock check), which span seven check intervals, so a beat down to about 35 kHz drifts at least two eighths from the first passing check and fails before `locked` can rise. The 1008, 120 and 50 kHz cases now never see `locked`, and `locked` rises about 10.5 to 11.3 us after release in the ratio cases.
