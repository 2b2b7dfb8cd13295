# Drift-step bench found no operating point at ff

At ff and −40 °C the block bench's operating point failed with trouble at `vbias`. The first source gated each bit with a head switch between vdd and its current source, driven by a static NAND or NOR of the bit and the pulse, so with the pulse low the node between head and source and the gates' stack nodes were set by leakage alone. Each bit's switch now sits on the drain side, where the source holds the node at its rail, pass gates hand the pulse to the switch or hold it off, and the bench decks give every node 1 Gohm to ground (`rshunt`), as the charge bench does.
