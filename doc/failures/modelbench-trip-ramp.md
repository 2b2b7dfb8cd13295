# Upper comparator's 30% trip outside its ramp at the crossings

The model bench found the 30% trip of the upper comparator (trip_low high) on the same ramp as the other thresholds, 12 mV either side of the tap. At ff, 125 °C and 0.665 V and at ff with R at 1.2 and C at 1.15 every decision of the ramp was high, so the trip lay more than 11.5 mV under its tap, and at ss with R at 0.8 and C at 0.85 the first clock's decision was high 9 mV under the trip and the decisions turned twice (model bench at each crossing, schematic).

The trip's ramp is now centred 15 mV under the tap and reaches 35 mV either side, and the first clock's decision, which can follow the latch's starting state, is left out of every threshold.
