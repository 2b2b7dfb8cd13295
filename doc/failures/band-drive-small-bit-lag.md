# Band drivers' small bits lagged bit 6

The first `band_drive` gave every bit the same 2-fin and 8-fin first stages, sized each bit's third and last stages at its exact share of bit 6's (32 and 136 fins at bit 6, down to 1 and 4 fins at bit 0), with equal NMOS and PMOS, and padded the second stage of the smaller bits to bit 6's load with an idle inverter. Into the running ring the delays fell steadily from bit 0 to bit 6, bit 0 lagging by 8 to 9 ps at ss, and a rising line was about 3 ps faster than a falling one, so a carry's rising bit 6 led its falling bits. The skew was 11.8 ps at ss, 8.1 ps at tt and 9.6 ps at ss and −40 °C against 10 ps (`benches/band_drive.py --all`, schematic). The wire load and the junctions weigh more on the small stages, and a line that turns its switches on is the heavier edge. The small bits' stages now sit one or two fins above their share, and each last stage's NMOS is a third wider than its PMOS, which brought the skew to 3.45 ps at ss and under 2.7 ps at the other corners and crossings.
