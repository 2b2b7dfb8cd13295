# Window comparator 30% trip read low through the upper comparator

With `trip_low` high, the upper comparator's 30% trip came out 15.2 mV below its tap at tt, while its 70% trip with `rearm` was 4.4 mV above, so the trip span read 299.6 mV against the ladder's 280 mV, 7.0% wide (nominal run of the comparator mismatch bench, schematic). Both comparators share the isolated sense node. Near 75% the lower comparator's PMOS pair is nearly off, and near 25% the upper comparator's NMOS pair is, so on the window thresholds each comparator's kick on the sense node matches its kick on its own reference. At 30% both pairs conduct, and the lower comparator's kick lifts the sense node with nothing alike on the upper comparator's reference. With the lower comparator's tail held off in a scratch copy of the cell, the 30% trip read +2.4 mV and the 70% trip +7.2 mV, a span of 284.8 mV (+1.7%), which confirms the cause.

The error is systematic and the model bench measures it at each corner, so it enters the fitted plant rather than the loop. It has not been removed. Holding the lower comparator's clock while `trip_low` is high would remove it, but then `below` would hold its last decision through the 30% measure, which the logic would have to allow for.
