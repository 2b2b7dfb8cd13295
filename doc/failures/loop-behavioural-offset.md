# The transistor core held lock 4 ps away from the behavioural settling run

At ss the settling run with the behavioural oscillator ended 0.73 ps from the locked phase, but the transistor run started from its state moved from -0.32 ps to about +4 ps within ten cycles and held there (3.5 to 4.2 ps over its last 20 cycles), and the filter lost charge while the error was positive, so the correction read -0.31 fC/ps (loop bench, ss, schematic). The whole 40-cycle transistor run had also ended 3.06 ps off at ss. The behavioural oscillator drew no current from `vctrl`, while the ring's tuning devices do, which was taken as the cause.

The behavioural core now keeps the ring's fine tune and footer on transistors, with their tail driven by its recorded waveform, so they load `vctrl` as the ring does. The ring's own runs show the current it draws from `vctrl` to be small (−0.6 nA at tt, −0.3 nA at ss, −1.4 nA at ff), so it was not the cause. The held runs that set the locked phase were (see loop-held-quiet-current and loop-restart-kick).
