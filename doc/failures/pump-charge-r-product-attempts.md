# Pulse replica changes for the pump's Q'·R spread

With the built pulse generator, Q'·R at gain code 2 is 2.63, 2.76 and 2.28 V at tt, ss and ff and 2.79 and 1.97 V at ss, −40 °C and at ff, 125 °C and 0.665 V, ±17.4% about its middle against ±15% (charge bench, schematic). The transconductance times R holds within ±5.5%, so the spread is that of the sampled slope times the pump pulse. The replica's three rvt inverters of one fin each slew a scaled capacitor and follow the drive strength of rvt devices. The sampled slope, read on the holds behind the sampler's slvt switches, spreads less over process than that drive (2.55 to 1 from ff to ss against the pulse's 2.89), and it falls further at ff hot, where the supply is also low. The pulse is therefore too short at ff and at ff hot and too long at ss.

Three changes of the replica were tried, each on copies of the cells served to the charge bench's own points and figures (32 reference edges over a ring period and 18 about the pump's zero, code 2 alone). Only the replica stages changed, and the capacitor of each was set for a pulse of about 82 ps at tt. The track delay and window are those of the built cell.

| Replica stage | Capacitor a stage (fF) | tt | ss | ff | ss, −40 °C | ff, 125 °C, 0.665 V | Spread about the middle |
|---|---|---|---|---|---|---|---|
| Built, one-fin rvt inverter | 1.25 | 2.628 | 2.761 | 2.281 | 2.792 | 1.966 | ±17.4% |
| One-fin slvt inverter | 2.25 | 2.645 | 2.742 | 2.348 | 2.649 | 1.888 | ±18.5% |
| One-fin rvt inverter through 20 kΩ of the filter's resistor kind | 0.53 | 2.786 | 2.513 | 2.824 | 2.818 | 2.052 | ±15.8% |
| One-fin rvt inverter through an always-on one-fin slvt pass gate | 0.68 | 2.721 | 2.669 | 2.596 | 2.718 | 2.212 | ±10.3% |

The figures are Q'·R in V (scratch charge bench runs, schematic). The same runs of the built cells give the charge bench's own figures. The pump pulse and the least track window over the 50 points of each run are below, against limits of at most 150 ps and at least 50 ps.

| Replica stage | Pump pulse, tt, ss, ff, ss −40 °C, ff hot (ps) | Least track window, same order (ps) |
|---|---|---|
| Built | 82.0, 138.2, 47.8, 121.8, 64.5 | 83.2, 109.8, 65.3, 97.0, 82.0 |
| slvt inverter | 82.5, 137.4, 49.2, 116.8, 62.3 | 83.6, 110.2, 65.6, 97.5, 82.4 |
| Resistor | 85.5, 125.9, 57.0, 121.9, 66.3 | 83.4, 109.9, 65.4, 97.2, 82.1 |
| Pass gate | 84.2, 133.6, 53.4, 118.7, 71.3 | 83.3, 109.8, 65.3, 97.1, 82.0 |

The slvt inverters spread over process almost as the rvt ones do (the pulse at ss 2.79 times that at ff, against 2.89) and lose more at ff hot, so the spread widens. The resistor puts a share of the delay on R times C, which moves with the corner's rscale and cscale but not with temperature or supply. It narrows the process spread to 2.21 and overshoots at ff, while the pulse at ff hot stays short. The pass gate adds the switch's resistance to each stage, as a tap charges a hold through the sampler's switch. The process spread narrows to 2.50 and the pulse keeps the inverters' temperature and supply dependence, so ff rises to 2.60 V and ff hot to 2.21 V. ff hot is still the lowest, since its pulse grows 1.34 times from ff while the sampled slope falls 1.50 times.

The pass-gate replica holds ±10.3% with the track window and the pulse limits kept. The cell keeps the built replica until the pass-gate stage has been through the benches that depend on the pulse, which are the enable width of the `sspd_pulses` bench, the charge mismatch seeds, the model fit and the loop. Its 84.2 ps at tt also lifts Q' at code 2 by 3.5% against the built cell, which a capacitor of about 0.65 fF a stage would take back. The case stands in `signoff/pending` (charge-r-product).
