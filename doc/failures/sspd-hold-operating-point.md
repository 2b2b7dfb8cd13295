# Charge bench found no operating point at ff

At ff and −40 °C the charge bench's operating point failed at gain code 00, with a singular matrix reported at a hold dummy. Nodes that only leakage defines (the holds while the sampler is off, and the stack node of a static gate with both inputs low) leave gmin and source stepping with nothing to hold on to when cold. The gain decode now uses pass gates, which have no stack node, the segments that are off are parked to vdd, and the bench decks start the holds at mid-rail and give every node 1 Gohm to ground (`rshunt`), which moves the charge of a cycle by under 1 aC.
