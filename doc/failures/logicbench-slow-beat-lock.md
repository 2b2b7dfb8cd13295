# Lock asserted with a dead pump and a 50 kHz beat

In the logic bench case beat_50khz (tt, M = 16, provisional plant), with the pump dead and the ring held 50 kHz above 4 GHz from the end of the fine FLL, `locked` rose 1280 cycles after the pump died and fell again at the following checks. The phase code drifts only 0.41 eighth between lock checks at that beat, so four successive base codes stay within one eighth of the first passing check's code. The comparison with the first passing check needs a tighter bound over the four passes (for example the same code, or the drift between the first and the fourth check within one eighth in total), or more checks before `locked` rises; the case stays in as a listed miss until the lock detector changes.
