# Drift tracker held in its rearm state by a small band step

In the logic bench case drift_kvco_high_up_ff (ff plant with 1.3 times its fine gain, ring speeding up), the first band step, 63 to 64, left -0.027%, but no second step followed. The band step moved the fine control only about 35 mV, from the 25% edge to 0.216 V, which is still below the 30% rearm threshold of 0.219 V. The tracker waits in its rearm state until the comparator reads inside 30 to 70%, so it never compared against the window again, the fine control drifted to 0.138 V and the loop lost lock. The rearm state now also ends when the 8 us suspension after a step runs out, and the case then steps 63 to 64 and 64 to 65 with 6 codes against 6.2 exact.
