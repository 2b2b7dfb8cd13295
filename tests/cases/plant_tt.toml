# written by make plant-cases (benches/model.py --fit-only); loop model plant at tt, written by model.plant from block runs at tt (benches/model.py)
corner = "tt"
origin = "block runs at tt (benches/model.py)"
vdd = 0.7
fref = 250000000.0
band_codes = [0.0, 32.0, 64.0, 96.0, 127.0]
band_frequencies = [6498006966.373075, 4155095111.1007376, 3033350294.1214347, 2386988201.6194696, 1978701391.9864209]
tuning_band = 35
tuning_vctrl = [0.13999999999999999, 0.1575, 0.175, 0.21875, 0.26249999999999996, 0.30624999999999997, 0.35, 0.39375, 0.4375, 0.48124999999999996, 0.5249999999999999, 0.5425, 0.5599999999999999]
tuning_frequencies = [3900034083.3212094, 3906541056.123683, 3914661485.7191095, 3941891229.5035233, 3970410275.380995, 3996243743.082101, 4019716960.8023977, 4044369588.7378507, 4074062122.8840995, 4101667504.065601, 4123903618.9629855, 4131339791.1203504, 4137936595.520615]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.199598459487639e-10, -1.1225930618998166e-10, -1.0445180066164967e-10, -9.663825677346956e-11, -8.880734744931424e-11, -8.096019222383244e-11, -7.310848751984334e-11, -6.524188989191465e-11, -5.7303789438513777e-11, -4.928883537680185e-11, -4.128322407287533e-11, -3.338120680880891e-11, -2.868581100265977e-11, -2.5706599919517736e-11, -2.559301463297814e-11, -1.9816779117829255e-11, -1.794171935686695e-11, -1.6896518955040796e-11, -1.0338578767348062e-11, -2.6724139026724216e-12, 5.040131737943876e-12, 1.2740177895842392e-11, 2.0548172896279e-11, 2.8361204840246848e-11, 3.6192618124499586e-11, 4.403926787955562e-11, 5.1891455850405144e-11, 5.975763287720609e-11, 6.769609367793816e-11, 7.571052452321632e-11, 8.371671190879493e-11, 9.161876836811823e-11, 9.940703405229057e-11, 1.0705933771507421e-10, 1.1466144100644754e-10, 1.2232811968253732e-10]
charges = [-1.5105777998229563e-15, -1.5085448421151565e-15, -1.5083988492534649e-15, -1.5082376379058929e-15, -1.5066843320070663e-15, -1.499593799949254e-15, -1.4875355638139387e-15, -1.4705947477636955e-15, -1.4427029959747964e-15, -1.3763531592733278e-15, -1.1583411288455671e-15, -7.826626313985277e-16, -4.822048623271996e-16, -2.509901737834062e-16, -2.4164345143304924e-16, 2.983128732167888e-16, 4.929549640237331e-16, 6.033954396956424e-16, 1.2227725280069996e-15, 1.3810818699589353e-15, 1.3819138761391484e-15, 1.3796518120187719e-15, 1.3795703790975695e-15, 1.379473973632274e-15, 1.3777708174188782e-15, 1.3696888002009195e-15, 1.3561897112310828e-15, 1.3369298419291915e-15, 1.3069422415085861e-15, 1.2395232826897119e-15, 1.0259558826533127e-15, 6.578135200026062e-16, 1.1352403404742665e-16, -6.226770426317264e-16, -1.345665348395641e-15, -1.5072095245474768e-15]
gain_ratios = [0.7155070325600131, 1.0, 1.356802506431697, 1.852347544746194]
pump_pulse = 8.041504244154977e-11
pump_delay = 1.0931873576919416e-11
steer_vctrl = [0.21, 0.35, 0.48999999999999994]
steer_up = [1.808033948e-05, 1.779231452e-05, 1.644469039e-05]
steer_down = [1.671521052e-05, 1.7585705480000002e-05, 1.773358961e-05]
preset_voltage = 0.35075334079907045
preset_resistance = 999.7416167791445
window_low = 0.17346947161487233
window_high = 0.5279580665257191
rearm_low = 0.20847037071779412
rearm_high = 0.4929570811655707
resistance = 19999.999794572184
c1 = 9.399986883954762e-12
c2 = 2.4000000000673673e-13
step_unit = 0.03125
