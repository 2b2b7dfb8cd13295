# Drift step left 0.065% at tt with a step code of 1/32 of the test charge

On the ring with junction areas the model's compensated drift step at the 63 to 64 carry left 0.0648% at tt against 0.05%, 0.112% at ss and −40 °C and 0.090% at ff, 125 °C and 0.665 V (clean-clone CI run, model fitted from schematic block runs). Three causes added up.

- A code of 1/32 of the test charge was 9 to 12% of a band step at the codes that the carry takes (8 to 11 at tt with the local Kvco at 1 to 1.4 times), so half a code of rounding alone could leave 0.05%.
- The finder's band step was taken as 24M(D0 − D127)/(127·D0·D127), which assumes the ring runs at M times the reference at the preset. The counts are taken with `vctrl` at the preset, while in lock the ring runs at M times the reference with `vctrl` at the window edge, so the step carried the fine control's share of the frequency. At the bottom edge at tt it read 0.818% against the 0.847% of a straight period line, and the code came out 4% low upward and high downward.
- Each trial sizes the step in proportion to its own count change, which converges only by a factor of 1 − e a trial, where e is the count change's growth with the code (1.3 to 1.44 near the window's bottom). Two trials left 4% at ff downward (code 20 against 21.12) and 6% at ss and −40 °C upward.

The fix has three parts.

- `drift_step` has seven bits of 1/64 of the test charge (failure note "Drift-step charge 4 to 9% above its share with the unit halved").
- The band step is taken at the lock band b against the band's own period at the preset, (D0 − D127)/(127·D127 + b·(D0 − D127)), which no longer depends on where the fine control sits.
- The second trial takes the secant through both trials toward the band step, or pools both counts over 92 periods when the first trial kept its size.

The first logic-bench run of the secant took 34 codes against 48.6 exact in `drift_kvco_low_up_ss`. Its two trials were one code apart, and the counts' truncation left their count change at −8 sixty-fourths of an eighth against about 93 a code, so the secant was eleven times too flat. The secant now stands only while its slope is within a factor of two of the second trial's own ratio, and the second trial's ratio is taken otherwise. The logic bench then passed every case, with residuals of at most 0.047% (`drift_steer_high_up_tt`) on plants fitted from these cells.

Upward at high gain the logic bench's codes still land 0.7 to 0.9 over the exact ones (19 against 18.2 at tt). The trip search leaves `vctrl` up to one code past the window's bottom trip, where the local Kvco is lower than where the tracker writes the band. At ss and −40 °C the model's trial sits at the window edge while the step starts 2 mV beyond it, and the local Kvco there changes by 3.5% over those 2 mV, so that crossing keeps a residual near 0.05% (`signoff/pending`).
