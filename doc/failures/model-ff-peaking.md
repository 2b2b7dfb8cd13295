# Peaking over 2 dB at ff in the provisional model

The loop model built from the first loop's figures at ff (gain code 01, 0.185 fC/ps, 238 MHz/V) gives 2.02 dB of closed-loop peaking at ratio 14 with R at 0.8 and C at 0.85 of the corner's values and `vctrl` at 25% of VDD, against the specification's 2 dB. The first pump's charge slope does not track the ring over corners, so the gain product at ff sits at the design centre while the low end of the assumed 1.3 to 1 local Kvco window and the small filter leave too little damping. The fix is the planned pump whose charge slope holds within 15% over corners, with the gain code chosen from the Kvco chords, and the figure must be taken again from the fitted plant.

With the tracking pump, the new fine tuning and gain code 2 chosen by `pll_ctrl`, the fitted model gives 1.81 dB at ff, at ratio 14 and `vctrl` at 25% of VDD (`model` bench, ff). A fit with one point 6.25% of supply past each end first gave 2.09 dB and 3.86 MHz there, because the derivative at the window's end then spanned the whole knee below it (98 MHz/V from 18.75 to 25%). Two points 2.5% of supply apart past each end now set that derivative (173 MHz/V at ff). The knee itself is the ring's: below 25% the slvt pair's gain falls at −40 °C.
