# written by make plant-cases (benches/model.py --fit-only); loop model plant at ss, written by model.plant from block runs at ss (benches/model.py)
corner = "ss"
origin = "block runs at ss (benches/model.py)"
vdd = 0.665
fref = 250000000.0
band_codes = [0.0, 32.0, 64.0, 96.0, 127.0]
band_frequencies = [4747591922.20956, 3564465979.488118, 2845224873.573651, 2363905264.22288, 2027573453.8689606]
tuning_band = 18
tuning_vctrl = [0.133, 0.149625, 0.16625, 0.2078125, 0.249375, 0.2909375, 0.3325, 0.3740625, 0.415625, 0.4571875, 0.49875, 0.515375, 0.532]
tuning_frequencies = [3935947806.591985, 3940111301.8635964, 3945009045.9942026, 3958745800.744151, 3972819288.75238, 3986533301.2689586, 4000177684.5436106, 4014842317.7057557, 4030386255.627015, 4046215267.509973, 4060824996.977485, 4066138266.5906773, 4071131225.976161]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.2277894203778896e-10, -1.1516962464243242e-10, -1.073726833559407e-10, -9.95386216108245e-11, -9.167907429849348e-11, -8.380094263706734e-11, -7.586884231066444e-11, -6.78913000045231e-11, -5.988702929492751e-11, -5.190645818636231e-11, -4.399450740246419e-11, -3.6319837933821545e-11, -3.618868616488014e-11, -3.3357116937946634e-11, -2.8526156279604532e-11, -2.749900101280428e-11, -2.4597605675462542e-11, -2.098191175261427e-11, -1.3424008501604135e-11, -5.624978558742944e-12, 2.2198091164870315e-12, 9.829503192790857e-12, 1.7625869740487937e-11, 2.5460223751484657e-11, 3.331657791585596e-11, 4.1197203015467035e-11, 4.9128324944767934e-11, 5.710613761783884e-11, 6.511069807515352e-11, 7.309208842582194e-11, 8.100552358415992e-11, 8.880899659875125e-11, 9.647403095312413e-11, 1.040188137398861e-10, 1.1157725184139328e-10, 1.193756338014233e-10]
charges = [-1.955875757709756e-15, -1.9667648044801943e-15, -1.9647286534870998e-15, -1.956426014925226e-15, -1.9434346933986223e-15, -1.922752627861259e-15, -1.8843007602093863e-15, -1.8045053050400405e-15, -1.6391706691758812e-15, -1.3558911912937796e-15, -9.599217132675342e-16, -4.649226351014012e-16, -4.59818008602042e-16, -2.492669932237278e-16, 1.4024177615681261e-16, 2.2751277822453725e-16, 4.802002378360165e-16, 8.020163024241363e-16, 1.4046204057592578e-15, 1.6909937564349735e-15, 1.7587363068670927e-15, 1.7700064733801944e-15, 1.767745989382521e-15, 1.758079024051543e-15, 1.7434337941701015e-15, 1.7209720478405188e-15, 1.6815136694823703e-15, 1.6030241872300626e-15, 1.4429270054935158e-15, 1.1675040970800406e-15, 7.756566875671091e-16, 2.704864319355244e-16, -3.338504173359519e-16, -1.000865880615721e-15, -1.6086552592659003e-15, -1.8907252650649315e-15]
gain_ratios = [0.7245325186174257, 1.0, 1.331231458311725, 1.7479723570472887]
pump_pulse = 1.3533760436956456e-10
pump_delay = 1.3187953689554596e-11
steer_vctrl = [0.1995, 0.3325, 0.46549999999999997]
steer_up = [1.716642249e-05, 1.6555557680000002e-05, 1.394121494e-05]
steer_down = [1.557743751e-05, 1.704823232e-05, 1.7283955060000002e-05]
preset_voltage = 0.33743274981329757
preset_resistance = 1356.6026870229434
window_low = 0.16562034727270697
window_high = 0.4984951122535326
rearm_low = 0.19890865522546625
rearm_high = 0.46520404423832673
resistance = 23999.999685037612
c1 = 1.0809971275120899e-11
c2 = 2.7600000000406803e-13
step_unit = 0.03125
