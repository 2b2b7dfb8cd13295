# Drift-step charge 4 to 9% above its share with the unit halved

The drift-step unit was halved to 1/64 of the test charge by doubling the up diode from 8 to 16 fins against the 5-fin unit, with the 11-fin copy into the 12-fin down diode kept. The block bench then gave 1.02 to 1.05 of the share up and 1.07 to 1.08 down at tt over codes 16 to 64, 1.05 to 1.11 and 1.09 to 1.11 at ss, and 1.02 to 1.05 and 1.12 to 1.13 at ff, which is 4.5 to 7.5% (up) and 8 to 9% (down) above the cell with the 1/32 unit at the same charge. At half the current density the diodes sit at a lower gate voltage, so the sources, the copy and the sinks run further above the drain voltage of the diode they follow, and each stage adds more than before. The up diode is now 17 fins and the down copy 15 fins into a 17-fin diode. The ratios at codes 16 to 64 are then 0.97 to 0.99 up and 0.98 down at tt, 1.00 to 1.05 and 1.00 to 1.01 at ss, and 0.97 to 0.99 and 1.02 to 1.03 at ff, within 2.3% of the 1/32 cell at the same charge.
