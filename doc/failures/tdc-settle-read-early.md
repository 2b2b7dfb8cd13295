# TDC settling read only up to 50 ps before the next arrival

The `tdc` bench took the settling of the phase and count outputs as their last mid-rail crossing before it read the words, 50 ps ahead of the next reference arrival. With arrivals four ring cycles apart, 13 of the 22 windows of the 2.0 GHz deck were 1950 to 1955 ps long, so a settling between about 1950 ps and the 2000 ps of the project row `tdc_settle` could not show, and a later one showed only as a word between the rails. The row could hardly fail.

The slowest ring's arrivals are now at least 2.1 ns apart, and the settling of an arrival is the last time any output comes within 10% of supply of the rail that it holds at the next arrival, so a settling past 2000 ps is printed as a figure over the limit. The faster ring's arrivals stay four cycles apart, and an output that still moves when the words are read fails the run. The stricter reading gives 1127.2 ps at tt against 1116.7 ps before (`signoff sim signoff/pll.toml tdc --corner tt`, schematic).
