# Drift-step split pair starved at large codes

The first drift-step source split its current between `zero` and `vctrl` through an nmos pair for a step up and a pmos pair for a step down. With the filter node as their source terminal, their gate drive was set by the voltage on `zero`, so at tt code 63 delivered only 0.60 (up) and 0.56 (down) of its charge, and the down summing node fell to within 15 mV of vss, leaving the sinks without drain voltage. The pairs are now pmos for a step up and nmos for a step down, so each conducts from its own summing node with full gate drive, and code 63 delivers 0.92 (up) and 0.95 (down) of its charge at tt.
