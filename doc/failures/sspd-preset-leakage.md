# Preset pass devices cut for a leakage compared against the wrong unit

The first preset had a pass device of 200 fins on each of vctrl and zero to reach a Thevenin resistance under 400 ohm at mid-rail. With preset low, the static bench at tt drew 0.52 nA out of each node at 75% of vdd, mostly gate tunnelling in the off pass devices. This was compared with the pump's average current at the nominal code, taken as 0.37 nA, and judged too large. The pump moves up to 1.5 fC in a reference cycle of 4 ns, which is 0.37 uA, so the leakage was a seven-hundredth of it and within the thousandth that the plan allows. The pass devices were nevertheless cut to 32 fins on zero alone, with vctrl following through the filter resistor, and the preset then measured 592 to 1084 ohm and drooped 10 to 18 mV under 17 uA.

The preset now has a 200-fin rvt pass device on each of zero and vctrl again, from the same divider. The `sspd_preset` bench loads zero and then vctrl with 17 uA and fails on a droop over 7 mV. It measures 259, 349 and 182 ohm on the worse node at tt, ss and ff, and both nodes settle within 7 mV in 4.9 to 11.8 ns from empty capacitors. The off-state leakage into either node, with the pump, steering and preset off and the nodes held at 25, 50 and 75% of vdd, is at most 0.55, 0.52 and 0.86 nA at tt, ss and ff (charge bench). At the crossings the preset measures 494 ohm at ss and −40 °C, and 1.26 nA leaks into zero at 25% of vdd at ff, 125 °C and 0.665 V, so both crossings still miss. Rvt is kept over lvt because an off lvt device of the same on-resistance leaks several nA by subthreshold conduction at 125 °C with a node at 25% of vdd, where its gate is only 0.17 V below its source.
