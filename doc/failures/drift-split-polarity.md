# Drift-step split pair starved at large codes

The first drift-step source split its current between `zero` and `vctrl` through an nmos pair for a step up and a pmos pair for a step down, each gated from the rail on the filter's side. Their gate drive was then set by the voltage on `zero`, so at tt code 63 delivered only 0.60 (up) and 0.56 (down) of its charge and code 32 about 0.99, with the summing node pressed against the sources. The pairs are now pmos for a step up and nmos for a step down, so each conducts from its own summing node with full gate drive, and code 63 delivers 0.92 to 0.97 of its charge at tt.
