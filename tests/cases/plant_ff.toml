# written by make plant-cases; loop model plant at ff, written by model.plant from the first loop's published figures (provisional)
corner = "ff"
origin = "the first loop's published figures (provisional)"
vdd = 0.735
fref = 250000000.0
band_codes = [0.0, 16.0, 32.0, 48.0, 64.0, 80.0, 96.0, 112.0, 127.0]
band_frequencies = [9454725383.473526, 7676269888.824378, 6472716673.385836, 5604240605.500123, 4948128212.339457, 4435070078.927995, 4022960148.147624, 3684741970.5300746, 3418521499.999999]
tuning_band = 97
tuning_vctrl = [0.0735, 0.147, 0.22050000000000003, 0.294, 0.3675, 0.441, 0.5145000000000001, 0.588, 0.6615]
tuning_frequencies = [3937187935.9417963, 3951496784.178269, 3966715241.3490906, 3982843307.45426, 3999880982.4937763, 4017828266.4676414, 4036685159.375854, 4056451661.218415, 4077127771.995324]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.25e-10, -1.2109375e-10, -1.1718750000000002e-10, -1.1328125e-10, -1.0937500000000001e-10, -1.0546875000000001e-10, -1.015625e-10, -9.765625000000001e-11, -9.375000000000001e-11, -8.984375e-11, -8.593750000000001e-11, -8.203125000000001e-11, -7.8125e-11, -7.421875e-11, -7.031250000000001e-11, -6.640625e-11, -6.25e-11, -5.859375000000001e-11, -5.46875e-11, -5.078125e-11, -4.6875000000000006e-11, -4.296875e-11, -3.90625e-11, -3.5156250000000005e-11, -3.1249999999999995e-11, -2.734375e-11, -2.3437500000000003e-11, -1.9531250000000007e-11, -1.5624999999999998e-11, -1.1718750000000002e-11, -7.812499999999992e-12, -3.906250000000009e-12, 0.0, 3.906250000000009e-12, 7.812499999999992e-12, 1.1718750000000002e-11, 1.562500000000001e-11, 1.9531249999999994e-11, 2.3437500000000003e-11, 2.7343750000000012e-11, 3.1249999999999995e-11, 3.5156250000000005e-11, 3.9062500000000014e-11, 4.296875e-11, 4.6875000000000006e-11, 5.0781250000000015e-11, 5.46875e-11, 5.859375000000001e-11, 6.250000000000002e-11, 6.640625e-11, 7.031250000000001e-11, 7.421874999999999e-11, 7.8125e-11, 8.203125000000001e-11, 8.59375e-11, 8.984375e-11, 9.375000000000001e-11, 9.765625e-11, 1.015625e-10, 1.0546875000000001e-10, 1.0937500000000002e-10, 1.1328125e-10, 1.171875e-10, 1.2109375000000002e-10]
charges = [-3.606808183618974e-15, -3.7937141543972715e-15, -3.935024953391658e-15, -4.0408106341027884e-15, -4.119033023987128e-15, -4.1757238435774e-15, -4.2152789693818205e-15, -4.240751581755175e-15, -4.25409154016838e-15, -4.256312399627026e-15, -4.2475822949237265e-15, -4.227239274737478e-15, -4.1937313514487606e-15, -4.144480498720762e-15, -4.075671716593009e-15, -3.981977955304576e-15, -3.85625663066735e-15, -3.689304234110261e-15, -3.4698426338489955e-15, -3.1850320616628395e-15, -2.8219177525063723e-15, -2.3701917318495523e-15, -1.8262678838841188e-15, -1.197761343451736e-15, -5.063078378574166e-16, 2.1372382017592252e-16, 9.215430207749058e-16, 1.5791521495283267e-15, 2.1592708006469562e-15, 2.64872026319256e-15, 3.0470209649853317e-15, 3.3622868674805434e-15, 3.606808183618974e-15, 3.793714154397271e-15, 3.9350249533916575e-15, 4.0408106341027884e-15, 4.119033023987128e-15, 4.175723843577399e-15, 4.2152789693818205e-15, 4.240751581755175e-15, 4.25409154016838e-15, 4.256312399627026e-15, 4.2475822949237265e-15, 4.227239274737478e-15, 4.1937313514487606e-15, 4.144480498720761e-15, 4.075671716593008e-15, 3.981977955304576e-15, 3.8562566306673486e-15, 3.689304234110261e-15, 3.469842633848996e-15, 3.1850320616628403e-15, 2.8219177525063708e-15, 2.370191731849553e-15, 1.8262678838841188e-15, 1.197761343451738e-15, 5.063078378574159e-16, -2.137238201759216e-16, -9.215430207749064e-16, -1.5791521495283316e-15, -2.1592708006469574e-15, -2.64872026319256e-15, -3.047020964985329e-15, -3.362286867480546e-15]
gain_ratios = [0.603125, 1.0, 1.421875, 1.7875]
pump_pulse = 8.179999999999999e-11
pump_delay = 2e-11
steer_vctrl = [0.2205, 0.3675, 0.5145]
steer_up = [1.6e-05, 1.6e-05, 1.6e-05]
steer_down = [1.6e-05, 1.6e-05, 1.6e-05]
preset_voltage = 0.3675
preset_resistance = 600.0
window_low = 0.18444
window_high = 0.5516800000000001
rearm_low = 0.2205
rearm_high = 0.5145
resistance = 16000.0
c1 = 7.99e-12
c2 = 2.04e-13
step_unit = 0.03125
