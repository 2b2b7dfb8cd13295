# Late snapshot after a metastable synchroniser

With a reference arrival 3 ps from the tdc0 falling edge, the tdc bench at tt decoded one count 80 half cycles away from its neighbours. The synchroniser's master was a clocked inverter with no feedback, so it held a mid level until the slave's keeper resolved it half a ring cycle later, and the late snapshot pulse overlapped the next update of the state register. Both synchronisers now have a regenerative master, and the snapshot is taken one ring cycle after the falling-edge decision through a second flop, while a flop held by the first decision keeps the tdc0 level that goes out on count0.
