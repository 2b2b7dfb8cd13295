# The transistor core held lock 4 ps away from the behavioural settling run

At ss the settling run with the behavioural oscillator ended 0.73 ps from the locked phase, but the transistor run started from its state moved from -0.32 ps to about +4 ps within ten cycles and held there (3.5 to 4.2 ps over its last 20 cycles), and the filter lost charge while the error was positive, so the correction read -0.31 fC/ps (loop bench, ss, schematic). The whole 40-cycle transistor run had also ended 3.06 ps off at ss. The behavioural oscillator draws no current from `vctrl`, while the ring's tuning devices do, so the transistor loop needs a static phase error to supply that leakage. The bench is held back (loop-two-run-cpu). A fix, not made, is to measure the ring's `vctrl` current in its own runs and draw it in the behavioural oscillator.
