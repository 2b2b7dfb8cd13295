# Counter snapshot overlapped the state update at 6.3 GHz

At ss with a 6.3 GHz eight-phase source, the tdc bench decoded 20 of 59 arrivals one or more cycles off, while 4 GHz passed at every corner. The snapshot pulse came about fourteen gate delays after the falling clock, which at ss is longer than half a 6.3 GHz cycle, so the latches were still open when the state register moved on the next rise. A first shortening to three gate delays behind a 4-fin NOR gate left the pulse at 0.56 V, which wrote no latch at tt. The pulse now starts from the second synchroniser's slave node, with a three-gate delay and an 8-fin NOR gate that drives the latches directly, and a scratch run of the counter at ss and 6.3 GHz shows it at the rail and over 14 ps before the first state change.
