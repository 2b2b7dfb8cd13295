# written by make plant-cases; loop model plant at ss, written by model.plant from the first loop's published figures (provisional)
corner = "ss"
origin = "the first loop's published figures (provisional)"
vdd = 0.665
fref = 250000000.0
band_codes = [0.0, 16.0, 32.0, 48.0, 64.0, 80.0, 96.0, 112.0, 127.0]
band_frequencies = [4734289955.467589, 4029067048.0419073, 3510792011.302621, 3113870742.591816, 2800183106.884599, 2546062111.138533, 2336037138.4303656, 2159568462.351245, 2017968499.999998]
tuning_band = 17
tuning_vctrl = [0.0665, 0.133, 0.19950000000000004, 0.266, 0.3325, 0.399, 0.4655000000000001, 0.532, 0.5985]
tuning_frequencies = [3916675014.8841457, 3933884711.9804254, 3952188424.05104, 3971586151.0959907, 3992077893.1152773, 4013663650.1088986, 4036343422.076857, 4060117209.0191507, 4084985010.9357786]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.25e-10, -1.2109375e-10, -1.1718750000000002e-10, -1.1328125e-10, -1.0937500000000001e-10, -1.0546875000000001e-10, -1.015625e-10, -9.765625000000001e-11, -9.375000000000001e-11, -8.984375e-11, -8.593750000000001e-11, -8.203125000000001e-11, -7.8125e-11, -7.421875e-11, -7.031250000000001e-11, -6.640625e-11, -6.25e-11, -5.859375000000001e-11, -5.46875e-11, -5.078125e-11, -4.6875000000000006e-11, -4.296875e-11, -3.90625e-11, -3.5156250000000005e-11, -3.1249999999999995e-11, -2.734375e-11, -2.3437500000000003e-11, -1.9531250000000007e-11, -1.5624999999999998e-11, -1.1718750000000002e-11, -7.812499999999992e-12, -3.906250000000009e-12, 0.0, 3.906250000000009e-12, 7.812499999999992e-12, 1.1718750000000002e-11, 1.562500000000001e-11, 1.9531249999999994e-11, 2.3437500000000003e-11, 2.7343750000000012e-11, 3.1249999999999995e-11, 3.5156250000000005e-11, 3.9062500000000014e-11, 4.296875e-11, 4.6875000000000006e-11, 5.0781250000000015e-11, 5.46875e-11, 5.859375000000001e-11, 6.250000000000002e-11, 6.640625e-11, 7.031250000000001e-11, 7.421874999999999e-11, 7.8125e-11, 8.203125000000001e-11, 8.59375e-11, 8.984375e-11, 9.375000000000001e-11, 9.765625e-11, 1.015625e-10, 1.0546875000000001e-10, 1.0937500000000002e-10, 1.1328125e-10, 1.171875e-10, 1.2109375000000002e-10]
charges = [-1.508737745337365e-15, -1.5156963104445111e-15, -1.5185379155509018e-15, -1.517477964461647e-15, -1.5124362043994446e-15, -1.5030294096510722e-15, -1.4885370911637318e-15, -1.4678400592153078e-15, -1.4393334001182471e-15, -1.4008210710941822e-15, -1.3494120889987949e-15, -1.281462225664657e-15, -1.1926427067041495e-15, -1.078262552397501e-15, -9.339957933661146e-16, -7.571056773585448e-16, -5.480338692940801e-16, -3.1182856153423087e-16, -5.854555514772331e-17, 1.980864534544569e-16, 4.435716609978777e-16, 6.659080835883371e-16, 8.577270991369089e-16, 1.0166309887405575e-15, 1.1441168407633613e-15, 1.2439691244099823e-15, 1.3208324184895706e-15, 1.3792609291063355e-15, 1.4232302706846502e-15, 1.4559717003549716e-15, 1.4799855260067847e-15, 1.497131627181903e-15, 1.508737745337365e-15, 1.515696310444511e-15, 1.5185379155509018e-15, 1.517477964461647e-15, 1.5124362043994446e-15, 1.5030294096510722e-15, 1.4885370911637318e-15, 1.4678400592153076e-15, 1.4393334001182471e-15, 1.4008210710941822e-15, 1.349412088998795e-15, 1.281462225664657e-15, 1.1926427067041495e-15, 1.0782625523975006e-15, 9.339957933661152e-16, 7.571056773585448e-16, 5.480338692940796e-16, 3.11828561534232e-16, 5.85455551477225e-17, -1.980864534544559e-16, -4.4357166099787613e-16, -6.659080835883373e-16, -8.577270991369089e-16, -1.016630988740557e-15, -1.1441168407633615e-15, -1.2439691244099827e-15, -1.3208324184895704e-15, -1.3792609291063353e-15, -1.4232302706846498e-15, -1.4559717003549714e-15, -1.4799855260067846e-15, -1.497131627181903e-15]
gain_ratios = [0.603125, 1.0, 1.421875, 1.7875]
pump_pulse = 1.374e-10
pump_delay = 2e-11
steer_vctrl = [0.1995, 0.3325, 0.46549999999999997]
steer_up = [1.6e-05, 1.6e-05, 1.6e-05]
steer_down = [1.6e-05, 1.6e-05, 1.6e-05]
preset_voltage = 0.3325
preset_resistance = 1300.0
window_low = 0.16742
window_high = 0.50012
rearm_low = 0.1995
rearm_high = 0.46549999999999997
resistance = 24000.0
c1 = 1.081e-11
c2 = 2.76e-13
step_unit = 0.03125
