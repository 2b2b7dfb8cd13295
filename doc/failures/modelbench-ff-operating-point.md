# Sampler and pump decks find no operating point at ff

The model bench stopped at ff because a charge point of the sampler and pump deck, at gain codes 0 and 3, ended in "timestep too small, trouble with node vbias" before its first time point, and the bench's first pump deck, which took the preset and steering from DC operating points, failed the same way at ff. The bias cell alone has a clean operating point at ff (0.404 V), so the solver loses its way only with the pump's gate decode and the bias together, from its default starting guess. The pump deck now starts every node at 0 V and ramps the supply, as the bias bench does, and gives the same preset and steering figures at tt within 1%. A `.nodeset` of `vbias` cleared code 0 of the charge deck but not code 3, and a shunt of 1 to 10 Gohm on every node (`rshunt`) clears some gain codes at ff but not all, so the charge deck still needs a start that does not rest on the operating point, such as the supply ramp used here.
