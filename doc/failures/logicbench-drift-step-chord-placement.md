# Drift-step size from chords measured away from the window edges

In the logic bench on the plants fitted from the ring with junction areas, drift_ramp_down left 0.145, 0.169 and 0.122% at tt, ss and ff against 0.05%, with step code 12 against 14.1 to 14.5 exact. The chord near 70% was taken over one test charge below the 70% trip, about 0.35 to 0.49 V at tt, while a step down acts over the 60 to 80 mV below the 75% edge, where the tuning curve flattens. A chord there reads the local gain 10 to 28% high, and the chord near 30% reads it up to 8% low, from the tuning curves of the fitted plants and of copies with the fine gain and the steering current moved by 30%. No single chord length or place held the size within 3% over those plants, because the step needs 5 to 36 codes.

Each step size is now tried where it acts. After the two trips and their chords, the fine gain finds each window edge with the comparator, counts 60 periods there, writes a drift step of the chord's size and counts 32 periods, then moves to the size that this first trial gives and counts 60 periods again. The size is that trial's length times the band step over its count change. A single trial of the chord's size, counted over 32 periods, still gave 15 codes against 14.1 at tt and left -0.064%, because that trial was 15% shorter than the step and the curve flattens toward the edge, and a count difference carries up to two eighths of quantisation, about 6% of a band step. The second trial, at the size the first gives, and its reference now count 60 periods. The steps down then take 14, 15 and 14 codes against 13.8 to 14.5 exact at tt, ss and ff, and over the 30 drift cases, the plants with the fine gain or the steering current moved by 30% among them, every step leaves at most 0.047%.

A trial with the band step itself was also tried, to replace the finder's mean band step by the local one. With 32-period counts it added one eighth of quantisation to each of two differences and took 0.3 us more, and it was dropped.
