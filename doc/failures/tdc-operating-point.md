# TDC bench found no operating point at the fast corner

At ff (-40 °C) the operating point of either cell failed with every node voltage not a number, while tt and ss solved. Nodes between two series devices that are both off, such as the stacks of the clocked inverters and the tail of a sense amplifier whose two inputs are low, are set only by leakage of order 1e-20 A when cold, and the solver diverged on them. The tdc bench now starts its transient from zero with uic, as the loop bench does, and the ff run of the tdc bench then completed; a deck that needs an operating point at ff can instead add a 10 GOhm shunt on every node (rshunt=1e10), which solved the same cell alone.
