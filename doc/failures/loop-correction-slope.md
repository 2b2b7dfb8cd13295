# Correction slope of the transistor run read with the wrong sign at ff

The transistor run's correction was taken as the least-squares slope of the filter's charge gained in each cycle against that cycle's phase error, and the bench failed when it was not positive. In the clean-clone CI run it read 0.0219 and 0.0250 fC/ps at tt and ss but −0.2052 fC/ps at ff, against the pump's 0.105 to 0.120 fC/ps from the held runs, so the ff loop bench exited without figures although every loop row was met there (lock error 1.64 ps, settled 2.27 ps, DJ 0.55 ps, spur −59.2 dBc, agreement 7.25%; loop bench at ff, schematic). Started in lock, the run's errors span under a picosecond, and the comparator's clock at edge 7 and the wake-up from edge 8 move the filter's charge and the phase error together, so the slope says nothing about the pump. A run started in lock read 0.1115 fC/ps at tt only while a 1.3 ps handover dip gave it a range of errors.

The slope is now printed and not judged. The right sign shows in the runs themselves: after the wake-up the error returns (−0.73 to +0.18 ps at tt, −5.10 to −4.23 ps at ss).
