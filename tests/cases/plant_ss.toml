# written by make plant-cases (benches/model.py --fit-only); loop model plant at ss, written by model.plant from block runs at ss (benches/model.py)
corner = "ss"
origin = "block runs at ss (benches/model.py)"
vdd = 0.665
fref = 250000000.0
band_codes = [0.0, 32.0, 64.0, 96.0, 127.0]
band_frequencies = [4587682034.2966, 2720830136.692368, 1916750278.200802, 1479018467.5701458, 1210508174.6292138]
tuning_band = 7
tuning_vctrl = [0.133, 0.149625, 0.16625, 0.2078125, 0.249375, 0.2909375, 0.3325, 0.3740625, 0.415625, 0.4571875, 0.49875, 0.515375, 0.532]
tuning_frequencies = [3904958511.5850263, 3916668168.141846, 3925968412.312261, 3949073877.719582, 3971898997.1476364, 3993478685.1208735, 4014897342.5990686, 4034373353.118073, 4061880781.677932, 4085990259.7622757, 4106195782.52209, 4113316021.5298204, 4119739630.31883]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.2130302068530685e-10, -1.1363957094053263e-10, -1.0582568929860637e-10, -9.798548472198527e-11, -9.012103676985484e-11, -8.222683464992969e-11, -7.42877806512965e-11, -6.63244236337448e-11, -5.837724536718875e-11, -5.0482609272341943e-11, -4.435523793745833e-11, -4.2651114868166306e-11, -4.1361418667321126e-11, -3.5404564489245453e-11, -3.48880221464562e-11, -3.244283879119592e-11, -2.7203966672572025e-11, -1.956328513409933e-11, -1.188644555209495e-11, -4.071864414556759e-12, 3.695334507826304e-12, 1.1359223734054153e-11, 1.917236655178134e-11, 2.7012975459907885e-11, 3.487665664666345e-11, 4.277099948513608e-11, 5.0709751436425755e-11, 5.867335762593701e-11, 6.662212168929522e-11, 7.451750922843876e-11, 8.235337421158479e-11, 9.011245669095713e-11, 9.779731512816659e-11, 1.0543769539645565e-10, 1.1311497525630705e-10, 1.2092901792245454e-10]
charges = [-2.5445805029967176e-15, -2.542101207842502e-15, -2.5171294902985957e-15, -2.4765364661902776e-15, -2.4168218743309305e-15, -2.323999449683357e-15, -2.1698760549614886e-15, -1.9104446593914292e-15, -1.4971559358829123e-15, -9.70942078669164e-16, -5.022353720212889e-16, -3.6482242578159706e-16, -2.5891769769458546e-16, 2.522436873576345e-16, 2.979568399595683e-16, 5.180963079959613e-16, 9.976772810809066e-16, 1.6585505813736707e-15, 2.070502729205617e-15, 2.20475277419041e-15, 2.2338314393742558e-15, 2.2267247551212656e-15, 2.1959570960639474e-15, 2.1473638143064e-15, 2.077724683617532e-15, 1.9756228418231094e-15, 1.8223279793238028e-15, 1.5865938971472818e-15, 1.2261036782911136e-15, 7.49389645670818e-16, 1.875043872841461e-16, -4.527872808139943e-16, -1.1599699063871192e-15, -1.869221113952331e-15, -2.343785779926715e-15, -2.505968127921676e-15]
gain_ratios = [0.744340316811994, 1.0, 1.3148753676985199, 1.5658832735454726]
pump_pulse = 1.382243420159632e-10
pump_delay = 1.6288719186185735e-11
steer_vctrl = [0.1995, 0.3325, 0.46549999999999997]
steer_up = [1.72062888354e-05, 1.6518518822510002e-05, 1.3903980435999999e-05]
steer_down = [1.5518789017999997e-05, 1.71027205496e-05, 1.7338718804999997e-05]
preset_voltage = 0.3373241924123945
preset_resistance = 490.9832159842536
window_low = 0.16622392096047053
window_high = 0.5032117028315137
rearm_low = 0.19947443083396144
rearm_high = 0.46996111999550644
trip_low_level = 0.19733507380863394
quiet_levels = [0.1995, 0.3325, 0.46549999999999997]
quiet_vctrl = [2.1549183354922706e-10, -2.905351502588923e-10, -9.085475697196499e-10]
quiet_zero = [2.5978720000000003e-10, -1.2739228e-10, -6.540056e-10]
resistance = 23999.999685037612
c1 = 1.0809971275120899e-11
c2 = 2.7600000000406803e-13
step_unit_up = 0.01606174788684079
step_unit_down = 0.015747010355639295
cells_digest = "4f84c66a3b3731a583dcf9caf1a720d4b8b2f02bf45e1ad334f04c6860875c65"
