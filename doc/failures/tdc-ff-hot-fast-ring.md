# Counter level wrong with a 9.9 GHz ring at ff, 125 °C and 0.665 V

At the ff crossing (125 °C, 0.665 V) the tdc bench's short schedule decoded 6 of 22 arrivals of its 9.9 GHz deck a count off, and `count0` stayed 1 through both fine sweeps; its 2.0 GHz deck had no error. The bench took the fastest ring of the ff process at 25 °C and 0.7 V, which the ring does not reach at that crossing: the ring bench there gives 2.61 to 7.22 GHz over codes 0 to 127 and 25 to 75% of supply (`signoff sim signoff/pll.toml ring --corner ff --at temp=125 --at vdd=0.665`, schematic).
At that crossing `make bench-tdc` now runs the deck at 2.0 and 7.4 GHz (the ring's fastest with 3% added), and the full schedule decodes all 68 arrivals without a count or phase error, settling within 1114 ps (schematic). Why the level path fails at 9.9 GHz with the hot low supply was not traced, so a faster ring at that crossing would need the check again.
