# Clean-clone CI run over its 80-minute bound

The clean-clone CI run of the build that added the transistor drift run, the model's four crossings and the pump's mismatch bench took 87.6 minutes against the plan's 80, on an otherwise idle machine with 8 cores (benches 80.8 minutes, faults 6.4). The new benches asked for about 80 CPU minutes more than the build before, about 600 in all.

Two causes wasted time on top of that. The comparator and charge mismatch benches ran at the lowest priority with two runs at a time, so they started last and held the run for its final 9 minutes with two to four runs going and the other slots idle. And every deck but the loop bench's kept every node's vector at every time step, although each bench writes only a few. On the first 6 ns of a finder run at tt, a deck that saves only its written vectors took 69.6 CPU seconds against 75.2 and 29 MB against 97 MB, with the same output to the last digit.

The mismatch, ring and finder mismatch benches now take slots ahead of the finder's single runs, and the finder, TDC, charge and ring decks save only what they write (the TDC and ring benches gave the same figures at tt). The drift bench's locked-phase search stops at a 15 ps bracket, since its settling run closes the rest. The next clean-clone run took 79.7 minutes (benches 72.3, faults 6.9), with about 530 CPU minutes over the benches that print their CPU. That is inside the bound by 0.3 minutes, so a bench added later needs CPU taken from elsewhere.
