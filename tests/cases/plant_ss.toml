# written by make plant-cases (benches/model.py --fit-only); loop model plant at ss, written by model.plant from block runs at ss (benches/model.py)
corner = "ss"
origin = "block runs at ss (benches/model.py)"
vdd = 0.665
fref = 250000000.0
band_codes = [0.0, 32.0, 64.0, 96.0, 127.0]
band_frequencies = [4587711736.6699, 2720833148.795642, 1916757452.186584, 1479019525.434528, 1210508774.7872176]
tuning_band = 7
tuning_vctrl = [0.133, 0.149625, 0.16625, 0.2078125, 0.249375, 0.2909375, 0.3325, 0.3740625, 0.415625, 0.4571875, 0.49875, 0.515375, 0.532]
tuning_frequencies = [3904998921.544617, 3916672481.579593, 3925977463.9453783, 3949076077.760171, 3971895682.990658, 3993471858.81055, 4014898577.4465184, 4034396589.425609, 4061886470.8951383, 4085986296.677099, 4106192376.72256, 4113310401.2899585, 4119739704.902807]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.2130427039319447e-10, -1.1364059775081648e-10, -1.0582660917380433e-10, -9.798624646567156e-11, -9.012161411310538e-11, -8.222724685314936e-11, -7.428808318588393e-11, -6.632457376854106e-11, -5.837758213159222e-11, -5.048258638613612e-11, -4.2647802181508876e-11, -3.85371290444409e-11, -3.5564827541324343e-11, -3.488914671303406e-11, -2.9652793708894624e-11, -2.720509186582948e-11, -2.6711711667827156e-11, -1.9555872527602436e-11, -1.1866348159114915e-11, -4.051691637771416e-12, 3.715008356391825e-12, 1.1366222750557764e-11, 1.9171518470327666e-11, 2.7012230821205797e-11, 3.487603661520894e-11, 4.277051190823528e-11, 5.070935952224393e-11, 5.867307796575428e-11, 6.66218928512668e-11, 7.451716911972195e-11, 8.234887761425314e-11, 9.011116001006764e-11, 9.779604225211819e-11, 1.0543652504071606e-10, 1.1311429268476825e-10, 1.2092839595818327e-10]
charges = [-2.125842097739675e-15, -2.1316704014225234e-15, -2.122251979938314e-15, -2.1052057647906956e-15, -2.0808416178326774e-15, -2.0426180678583712e-15, -1.9723858152179304e-15, -1.830919450742388e-15, -1.5768912738571978e-15, -1.219142424133678e-15, -7.585947782771987e-16, -4.743693557720682e-16, -2.5061413551378347e-16, -1.9788050339428576e-16, 2.355207096845819e-16, 4.491952751259052e-16, 4.930287916700453e-16, 1.125036500437207e-15, 1.6358345581249334e-15, 1.8318288858381515e-15, 1.8792889999943423e-15, 1.8842653488832205e-15, 1.8736595799609236e-15, 1.8553120897223618e-15, 1.829485052731878e-15, 1.7906531437461066e-15, 1.7222327626712409e-15, 1.5877711862685853e-15, 1.3461623327264054e-15, 9.95400814622368e-16, 5.399830390251714e-16, -2.219200415254273e-17, -6.747007391116993e-16, -1.3605711028077417e-15, -1.881548635104451e-15, -2.078133139808358e-15]
gain_ratios = [0.722034230029853, 1.0, 1.3320847121413892, 1.7436643800799465]
pump_pulse = 1.362341312794897e-10
pump_delay = 1.5306474110938507e-11
steer_vctrl = [0.1995, 0.3325, 0.46549999999999997]
steer_up = [1.7166296920000002e-05, 1.655568473e-05, 1.3941334880000001e-05]
steer_down = [1.557761308e-05, 1.704806527e-05, 1.728379512e-05]
preset_voltage = 0.33743254449268806
preset_resistance = 1356.63949543864
window_low = 0.16622393995843632
window_high = 0.5032117030553368
rearm_low = 0.19947444645857113
rearm_high = 0.46996112026364983
resistance = 23999.999685037612
c1 = 1.0809971275120899e-11
c2 = 2.7600000000406803e-13
step_unit = 0.03125
