# Ring band switches with the source tied to the drain

Tying each band switch's source to its drain, the plainest way to leave no node floating, slowed the ring at tt from 6.22 to 3.95 GHz at code 7 and cut the step of a code from 1.75 to 1.15 ps (codes around every carry stepped in one run, `vctrl` at mid-rail, schematic). An off switch then loads its node with its source overlap as well as its drain overlap, and in this kit the source overlap is about a third of what an on switch adds, so the whole array weighed on the node at every code. The unit-cell array that followed lifts the sources to vdd by a one-fin pmos a unit cell while the band bit is low, which hides the source overlap as the floating source did.
