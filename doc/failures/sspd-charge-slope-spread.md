# Pump charge slope spread 2.8 to 1 over corners

The first pump delivered 0.062, 0.103 and 0.178 fC/ps of timing error at gain code 01 at ss, tt and ff (charge bench, schematic), against ±15% over corners. Its pulse came from inverters loaded with gate capacitance, which spread 1.7 to 1 while the taps' edge spread 2.8 to 1 (the hold capacitors also scale with cscale), and its lightly degenerated inputs gave 26, 34 and 46 uS, rising with the taps' edge rate instead of against it. The pulse replica now slews scaled capacitors as the tap drivers do, so the sampled slope times the pulse holds within 10%, and the inputs are degenerated about four times their own 1/gm, so gm follows the resistors alone.
