# Finder run at ff stopped within 0.2 ns

At ff and ratio 14 the finder run stopped with "timestep too small" 61 ps after t = 0, and again at 154 ps once the power-up held the preset and enables high and unknown logic outputs were driven at their reset levels (finder bench, schematic, 100 steps a ring cycle). The dac_bridge drives every logic output at 0 V until the d_cosim output delay has passed, whatever its `out_undef`, so the preset falls for about 50 ps at t = 0, and the first points also show the top-level nets away from their initial values. The cause of the stop is not yet found; tt and ss run through, and a start that holds the bridges' outputs at their reset levels for the first reference period is the next thing to try.
