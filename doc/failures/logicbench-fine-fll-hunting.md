# Fine FLL hunting at ff and ratio 18

In the logic bench case ratio_18_ff the fine FLL took 687 reference cycles and the loop came within 5 ps of the locked phase only after 4.12 us. The FLL steered in whole reference cycles, and one cycle of steering moves the ring by about 0.14% at ff, while the FLL settles only within two eighths of a 32-period count, 0.043% at M = 18. The halving steering stepped back and forth across that window until the lag of the filter happened to land it inside. The fine FLL now takes one drift step a count, its size round(64 |error| / (chord_low + chord_high)) codes, and settles when that rounds to no code. The fine FLL then takes 49 to 93 cycles at every corner, and ratio_18_ff comes within 5 ps after 2.51 us.
