# written by make plant-cases (benches/model.py --fit-only); loop model plant at tt, written by model.plant from block runs at tt (benches/model.py)
corner = "tt"
origin = "block runs at tt (benches/model.py)"
vdd = 0.7
fref = 250000000.0
band_codes = [0.0, 32.0, 64.0, 96.0, 127.0]
band_frequencies = [6497973196.78002, 4155084455.834985, 3033348291.6054726, 2386987021.4919486, 1978701204.9831386]
tuning_band = 35
tuning_vctrl = [0.13999999999999999, 0.1575, 0.175, 0.21875, 0.26249999999999996, 0.30624999999999997, 0.35, 0.39375, 0.4375, 0.48124999999999996, 0.5249999999999999, 0.5425, 0.5599999999999999]
tuning_frequencies = [3899928662.2451873, 3906538900.851209, 3914663684.9142613, 3941891762.191699, 3970393038.18575, 3996242915.0867305, 4019709148.221889, 4044370534.106725, 4074065618.6280537, 4101665721.947565, 4123905727.2166553, 4131340911.4201927, 4137944941.453715]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.199589817126321e-10, -1.1225852765816258e-10, -1.0445098863904407e-10, -9.663744499232585e-11, -8.880658627073425e-11, -8.095948956583499e-11, -7.310790840899784e-11, -6.524147398707193e-11, -5.7303399813388115e-11, -4.9288580696353726e-11, -4.1283194928600336e-11, -3.3543601615945773e-11, -3.338126378584644e-11, -3.053926682101638e-11, -2.5597498008028742e-11, -2.4584803739878925e-11, -2.1637913710473134e-11, -1.7942386270063283e-11, -1.0338684782332298e-11, -2.671517673547841e-12, 5.040871650607293e-12, 1.2740814575233823e-11, 2.0548845038403264e-11, 2.8361880084307792e-11, 3.6193258390006424e-11, 4.403986817195885e-11, 5.1891960332248746e-11, 5.975802676756026e-11, 6.769651471175698e-11, 7.5710744569302e-11, 8.371682466281933e-11, 9.161888367457327e-11, 9.940336199955625e-11, 1.0705881095057491e-10, 1.1466132176653061e-10, 1.2232909103663987e-10]
charges = [-2.0952090218258937e-15, -2.0923506246565466e-15, -2.09256524715897e-15, -2.09178924027999e-15, -2.0862898362224735e-15, -2.0659873313670683e-15, -2.031068263852373e-15, -1.9778858748874266e-15, -1.8823947489181713e-15, -1.6673270162689265e-15, -1.1715721989844493e-15, -5.192766872297656e-16, -5.05187634576038e-16, -2.5229437358950685e-16, 2.1714863019894588e-16, 3.188450563693536e-16, 6.251365992200067e-16, 1.0238580620654165e-15, 1.722102664018624e-15, 1.8308906155937184e-15, 1.8256526731192904e-15, 1.8228400274935434e-15, 1.823182076537923e-15, 1.8220192458919336e-15, 1.813011969355212e-15, 1.7735544345683195e-15, 1.69936356151084e-15, 1.5872559001195553e-15, 1.42531384258007e-15, 1.1907616800357417e-15, 7.716397866374801e-16, 2.1376047193985177e-16, -4.415684878352956e-16, -1.2310882153637895e-15, -1.9675848580277486e-15, -2.098677618402347e-15]
gain_ratios = [0.7176167960072483, 1.0, 1.3407694236365635, 1.72113677633051]
pump_pulse = 8.196704758148019e-11
pump_delay = 1.1647656329294912e-11
steer_vctrl = [0.21, 0.35, 0.48999999999999994]
steer_up = [1.809210263527e-05, 1.7781332580599997e-05, 1.6433715595499997e-05]
steer_down = [1.6699293892e-05, 1.7600558513900002e-05, 1.77484505858e-05]
preset_voltage = 0.35047266644027586
preset_resistance = 391.22834746710976
window_low = 0.17346945910132544
window_high = 0.52795806631199
rearm_low = 0.2084703606730663
rearm_high = 0.4929570809235173
trip_low_level = 0.201825377174862
quiet_levels = [0.21, 0.35, 0.48999999999999994]
quiet_vctrl = [-7.8327774075425e-10, -1.8828413565140875e-10, -8.441847834679982e-10]
quiet_zero = [-2.3473770000000002e-11, -1.665262e-10, -5.706787e-10]
resistance = 19999.999794572184
c1 = 9.399986883954762e-12
c2 = 2.4000000000673673e-13
step_unit_up = 0.015333039129295428
step_unit_down = 0.015380085676312204
cells_digest = "4f84c66a3b3731a583dcf9caf1a720d4b8b2f02bf45e1ad334f04c6860875c65"
