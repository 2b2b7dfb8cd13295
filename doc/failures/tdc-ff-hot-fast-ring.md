# Counter level wrong with a 9.9 GHz ring at ff, 125 °C and 0.665 V

At the ff crossing (125 °C, 0.665 V) the tdc bench's short schedule decoded 6 of 22 arrivals of its 9.9 GHz deck a count off, and `count0` stayed 1 through both fine sweeps, so the bench exited 1 on the missing crossing; its 2.0 GHz deck had no error. The likely cause is that the level path (reference synchronisers and the `tdc0` level flop) does not settle within half of a 101 ps ring cycle at that supply and temperature, but this was not verified, nor was the ring's fastest code there measured, which may lie well below 9.9 GHz. Not mended yet: the next step is the ring bench's fastest code at that crossing, then the tdc bench at that ring.
