# Comparator mismatch ramps short above the threshold

With the comparator bench's ramps cut to 45 mV either side of each threshold's centre at the source, seeds 0 to 7 gave a largest move of 25.0 mV, but a run over seeds 8 to 15 failed at seeds 10 and 13, whose upper comparator never turned on its ramp (`benches/block.py` run of the bench at tt, schematic). The comparator's input follows the source through the loop filter and lags it by about 25 mV at 4 mV a nanosecond, and the upper ramp also starts about 33 mV behind after its 5 ns settle, so at seed 13 the input swept only from 78 mV below to 21 mV above the nominal 75% threshold. That seed's threshold had moved 24.0 mV up on the former ramps, whose source ran 70 mV either side of each tap.

Each ramp now runs at the source from 45 mV below its centre to 70 mV above it, and the input then sweeps from 49 to 70 mV below to 44 to 54 mV above every centre (nominal run and seeds 3 and 4). Seeds 0 to 7 give 25.8 mV (seed 4, 75%) against 23.9 mV on the former ramps (`signoff sim signoff/pll.toml comparator_mismatch --corner tt`, schematic), and seeds 8 to 15 now all decide, giving 26.0 mV (seed 13, 75%) against 24.0 mV (`benches/block.py` run, schematic). A threshold that the input never reaches still fails the bench, since the decision must turn exactly once on each ramp.
