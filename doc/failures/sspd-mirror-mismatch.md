# Pump charge slope moved by its mirrors under mismatch

With 15 mV one-sigma threshold offset on every device whatever its size, the charge slope Q' at gain code 2 moved by −3 to +36% over seeds 1 to 5 at tt, with junction areas (charge bench over seeds, schematic). The three current mirrors were single 8-fin lvt devices in moderate inversion. A mirror pair of that kind moves its ratio by 46% for one sigma at 8 uA (runs with one device shifted by 15 mV), and the pump's input segments carry about 15 uA a side at code 2.

Runs with one device of the cells shifted at a time, at the pump's zero, showed that most of the move does not come from the mirror gain. An offset in a mirror shifts the pump's zero by about 1 ps, and the charge curve is curved, so its slope at the zero changes by 2 to 5% for every picosecond that the zero moves. Seeds 1 to 3 of the first stacked pump fell exactly on the nominal curve's slope at their own zeros. The timing of the sampling instant in `refbuf` and `pulsegen` shifts the zero by up to 2 ps a device as well.

The mirrors are now three stacked slvt devices a side (12 fins in the PMOS mirrors, 8 in the NMOS mirror), which keeps the diode drop of the PMOS mirrors near that of the former lvt mirrors. Six stacked devices of 24 fins cut Q' in half, and four stacked devices of 12 fins lost 15% of Q' and moved it by up to 41%, because a deep stack settles too slowly after the track window. The output parks to the rails were replaced by diodes near mid-rail, since a parked output pulled the stack nodes out of saturation before every pulse. That doubled the linear range of the sampled curve at tt, from 0.49 to 1.0 fC, and flattened the curve about the zero. The degeneration fell from 394 to 335 kohm·fin to restore Q'. The `charge_mismatch` bench now gives a worst move of 20.6% (seed 4) against the 15% of the plan, so the row stays open. The down path still has two mirrors against one in the up path, because an NMOS input pair can only reach `vctrl` as a sink through a second mirror within the 0.7 V supply, and its devices move the zero about 1.5 times as much as those of the up path.
