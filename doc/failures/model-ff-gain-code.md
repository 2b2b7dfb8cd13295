# Gain code 1 at ff after the ring's band switches changed

With the unit-cell band array (held back) the ff ring's chord measure rose from 215 to 224 (in 1/64), against a code 1 threshold of 225 set from the earlier fits. The logic's chords, quantised to an eighth of a count, crossed it at ratios 15, 17 and 18, so the model bench at ff gave 3.89 MHz least bandwidth and 2.07 dB peaking.
The thresholds now come from `model.fit.spanning_limits`, which holds every corner's fit inside code 2 with 7% to spare (162, 231 and 307 over the product's fits).
