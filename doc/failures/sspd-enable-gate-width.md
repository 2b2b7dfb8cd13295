# Pump enable gate shortened the pump pulse

The pump's output switches are driven through a 3-input NAND of `pump_pulse`, `pump_en` and the inverted preset, followed by an inverter. With 2-fin devices in the NAND's three-high NMOS stack, the falling edge of its output was slower than the rising one, and the enable at the switches was 72.1 ps wide against a pump pulse of 81.1 ps at tt (pulse bench with `pump_en` high, schematic), so 11% of Q' was lost and the loss would not track the pulse replica over corners. The NMOS stack now has 6 fins a device, and the enable is 85.9, 143.9 and 50.4 ps wide against pulses of 82.7, 138.4 and 48.6 ps at tt, ss and ff. The pulse bench fails when the two widths differ by more than 5%.
