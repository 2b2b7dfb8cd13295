# The loop deck had no operating point

The first transistor loop deck stopped before time zero with "Transient op failed, timestep too small", even with the ring held by `.ic`. The ring has no stable DC point, and once the window comparator gained its output latches, neither did the latches, so Newton iteration wandered. Starting with `uic` from 0 V instead dragged `vctrl` down by 16 mV within the first nanosecond, as the comparator's isolation capacitor and the pump's inner nodes charged from the filter. The loop bench now powers the core up for 30 ns with the ring held still, `vctrl` and `zero` held by sources and no reference, and starts every run from the last point of that run (loop bench, tt).
