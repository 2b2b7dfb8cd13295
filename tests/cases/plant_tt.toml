# written by make plant-cases; loop model plant at tt, written by model.plant from the first loop's published figures (provisional)
corner = "tt"
origin = "the first loop's published figures (provisional)"
vdd = 0.7
fref = 250000000.0
band_codes = [0.0, 16.0, 32.0, 48.0, 64.0, 80.0, 96.0, 112.0, 127.0]
band_frequencies = [6704601682.335478, 5631223857.844165, 4857796740.011008, 4274027742.5159874, 3817793640.4765477, 3451432222.9997373, 3150781814.6813335, 2899629490.843023, 2699045499.999997]
tuning_band = 57
tuning_vctrl = [0.06999999999999999, 0.13999999999999999, 0.21000000000000002, 0.27999999999999997, 0.35, 0.42, 0.49, 0.5599999999999999, 0.63]
tuning_frequencies = [3935444910.721061, 3951209183.723474, 3967975586.550002, 3985744119.200643, 4004514781.675399, 4024287573.9742684, 4045062496.097253, 4066839548.044351, 4089618729.8155646]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.25e-10, -1.2109375e-10, -1.1718750000000002e-10, -1.1328125e-10, -1.0937500000000001e-10, -1.0546875000000001e-10, -1.015625e-10, -9.765625000000001e-11, -9.375000000000001e-11, -8.984375e-11, -8.593750000000001e-11, -8.203125000000001e-11, -7.8125e-11, -7.421875e-11, -7.031250000000001e-11, -6.640625e-11, -6.25e-11, -5.859375000000001e-11, -5.46875e-11, -5.078125e-11, -4.6875000000000006e-11, -4.296875e-11, -3.90625e-11, -3.5156250000000005e-11, -3.1249999999999995e-11, -2.734375e-11, -2.3437500000000003e-11, -1.9531250000000007e-11, -1.5624999999999998e-11, -1.1718750000000002e-11, -7.812499999999992e-12, -3.906250000000009e-12, 0.0, 3.906250000000009e-12, 7.812499999999992e-12, 1.1718750000000002e-11, 1.562500000000001e-11, 1.9531249999999994e-11, 2.3437500000000003e-11, 2.7343750000000012e-11, 3.1249999999999995e-11, 3.5156250000000005e-11, 3.9062500000000014e-11, 4.296875e-11, 4.6875000000000006e-11, 5.0781250000000015e-11, 5.46875e-11, 5.859375000000001e-11, 6.250000000000002e-11, 6.640625e-11, 7.031250000000001e-11, 7.421874999999999e-11, 7.8125e-11, 8.203125000000001e-11, 8.59375e-11, 8.984375e-11, 9.375000000000001e-11, 9.765625e-11, 1.015625e-10, 1.0546875000000001e-10, 1.0937500000000002e-10, 1.1328125e-10, 1.171875e-10, 1.2109375000000002e-10]
charges = [-2.3013785503401653e-15, -2.3560130483515075e-15, -2.3961569203790173e-15, -2.4249174615366336e-15, -2.44452272867217e-15, -2.456481452265598e-15, -2.46170616908376e-15, -2.4605930826158354e-15, -2.4530579266459118e-15, -2.4385282791436944e-15, -2.4158921926061727e-15, -2.3834027854047353e-15, -2.338540846634943e-15, -2.2778458513147993e-15, -2.196745102682457e-15, -2.0894475185640516e-15, -1.9490274624320784e-15, -1.7678972370929603e-15, -1.538913409207635e-15, -1.2572852261239783e-15, -9.231198864882006e-16, -5.438186890424068e-16, -1.3495017258401376e-16, 2.81625658514173e-16, 6.8228741130353e-16, 1.0469955536071488e-15, 1.3630129168372374e-15, 1.625728258093366e-15, 1.8370726429634905e-15, 2.0029362621863225e-15, 2.1307951424237683e-15, 2.228091439147591e-15, 2.3013785503401653e-15, 2.3560130483515075e-15, 2.3961569203790177e-15, 2.4249174615366336e-15, 2.44452272867217e-15, 2.456481452265598e-15, 2.46170616908376e-15, 2.4605930826158354e-15, 2.4530579266459118e-15, 2.4385282791436944e-15, 2.4158921926061727e-15, 2.3834027854047357e-15, 2.338540846634943e-15, 2.2778458513147993e-15, 2.196745102682457e-15, 2.0894475185640516e-15, 1.9490274624320788e-15, 1.7678972370929609e-15, 1.5389134092076361e-15, 1.25728522612398e-15, 9.231198864882022e-16, 5.438186890424072e-16, 1.3495017258401511e-16, -2.8162565851417077e-16, -6.822874113035294e-16, -1.0469955536071456e-15, -1.3630129168372368e-15, -1.625728258093366e-15, -1.83707264296349e-15, -2.0029362621863217e-15, -2.1307951424237668e-15, -2.2280914391475912e-15]
gain_ratios = [0.603125, 1.0, 1.421875, 1.7875]
pump_pulse = 1.037e-10
pump_delay = 2e-11
steer_vctrl = [0.21, 0.35, 0.48999999999999994]
steer_up = [1.6e-05, 1.6e-05, 1.6e-05]
steer_down = [1.6e-05, 1.6e-05, 1.6e-05]
preset_voltage = 0.35
preset_resistance = 900.0
window_low = 0.17595
window_high = 0.52616
rearm_low = 0.21
rearm_high = 0.48999999999999994
resistance = 20000.0
c1 = 9.4e-12
c2 = 2.4e-13
step_unit = 0.03125
