# written by make plant-cases (benches/model.py --fit-only); loop model plant at ff, written by model.plant from block runs at ff (benches/model.py)
corner = "ff"
origin = "block runs at ff (benches/model.py)"
vdd = 0.735
fref = 250000000.0
band_codes = [0.0, 32.0, 64.0, 96.0, 127.0]
band_frequencies = [8875398641.812996, 6189981547.155007, 4726174820.667991, 3819986095.9445, 3223925658.3932796]
tuning_band = 89
tuning_vctrl = [0.147, 0.165375, 0.18375, 0.2296875, 0.275625, 0.3215625, 0.3675, 0.4134375, 0.459375, 0.5053124999999999, 0.55125, 0.569625, 0.588]
tuning_frequencies = [3863910351.8902693, 3867744449.1233816, 3874438818.643122, 3903724827.396143, 3936678968.1489196, 3965823701.395375, 3990168336.658224, 4016849958.744668, 4049793422.9876156, 4078614538.0440664, 4099733431.7500477, 4106332627.7407045, 4112085668.5263186]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.2288536757154783e-10, -1.1518817119275632e-10, -1.0738983645863377e-10, -9.95714983506083e-11, -9.175305701239429e-11, -8.393698352690549e-11, -7.612801070894404e-11, -6.829883720603475e-11, -6.046265789983685e-11, -5.259875915049867e-11, -4.4695098089723666e-11, -3.663257257374958e-11, -2.8577692707421e-11, -2.562123052951071e-11, -2.26083777052023e-11, -2.0719891918108192e-11, -1.666311491992073e-11, -1.3745447590781668e-11, -1.3063705301099626e-11, -5.515856799890639e-12, 2.1148283420510953e-12, 9.810774418032354e-12, 1.7610074910835244e-11, 2.5427946028583032e-11, 3.324685491504423e-11, 4.1062505359350164e-11, 4.887190047138532e-11, 5.670056308529764e-11, 6.45372614765476e-11, 7.240068027944128e-11, 8.030489281853784e-11, 8.837370358233827e-11, 9.641592995746518e-11, 1.0427970085465072e-10, 1.119380287160664e-10, 1.194841991717529e-10]
charges = [-1.7666288125923286e-15, -1.7572915296268543e-15, -1.7576543659402036e-15, -1.7586419375326235e-15, -1.758783927471091e-15, -1.7584835474042428e-15, -1.7577899722539432e-15, -1.7496114806844932e-15, -1.7201153829376063e-15, -1.6727585098806346e-15, -1.588294415182663e-15, -1.4049093696594423e-15, -8.257390508276786e-16, -5.360599501778988e-16, -2.3904016121662305e-16, -4.416891223399914e-17, 4.140452171566224e-16, 7.731027440337382e-16, 8.586193491794372e-16, 1.4748140583420696e-15, 1.444483999162565e-15, 1.4343959529005575e-15, 1.4355799159488906e-15, 1.4366947367847142e-15, 1.4368911606425141e-15, 1.4372642530588514e-15, 1.4348039768833646e-15, 1.4132143648566896e-15, 1.3244857137294732e-15, 1.1837715698476378e-15, 9.871248569425127e-16, 7.527059687248527e-16, 3.035963419080182e-16, -3.2505152552033655e-16, -1.1527504010814466e-15, -1.790072743691546e-15]
gain_ratios = [0.6601621113776054, 1.0, 1.2987652324694838, 1.6951177584539243]
pump_pulse = 4.780773627424553e-11
pump_delay = 8.197649049401722e-12
steer_vctrl = [0.2205, 0.3675, 0.5145]
steer_up = [1.9536046054797e-05, 1.92478536105e-05, 1.80039484666e-05]
steer_down = [1.7989095645283e-05, 1.88710236353e-05, 1.9037239733800002e-05]
preset_voltage = 0.3658742789020034
preset_resistance = 290.963305308233
window_low = 0.1822037387015903
window_high = 0.5527048470165475
rearm_low = 0.21895542183084693
rearm_high = 0.5174444682011099
trip_low_level = 0.2048199391003837
quiet_levels = [0.2205, 0.3675, 0.5145]
quiet_vctrl = [-4.723069093694301e-09, -1.687910046484665e-11, -3.293765651778192e-10]
quiet_zero = [-3.4963487e-11, -2.6707860000000004e-10, -9.207493e-10]
resistance = 15999.999879259225
c1 = 7.989994844855975e-12
c2 = 2.0400000001238372e-13
step_unit_up = 0.015325642822012112
step_unit_down = 0.01613054674300849
cells_digest = "4f84c66a3b3731a583dcf9caf1a720d4b8b2f02bf45e1ad334f04c6860875c65"
