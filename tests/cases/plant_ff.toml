# written by make plant-cases (benches/model.py --fit-only); loop model plant at ff, written by model.plant from block runs at ff (benches/model.py)
corner = "ff"
origin = "block runs at ff (benches/model.py)"
vdd = 0.735
fref = 250000000.0
band_codes = [0.0, 32.0, 64.0, 96.0, 127.0]
band_frequencies = [8875484686.825588, 6189933215.559114, 4726175790.909056, 3819988674.3566556, 3223927133.8956985]
tuning_band = 89
tuning_vctrl = [0.147, 0.165375, 0.18375, 0.2296875, 0.275625, 0.3215625, 0.3675, 0.4134375, 0.459375, 0.5053124999999999, 0.55125, 0.569625, 0.588]
tuning_frequencies = [3863911458.6309886, 3867745468.4139075, 3874439739.8812985, 3903725404.4027066, 3936680216.6836414, 3965823909.883697, 3990169163.503502, 4016850152.250764, 4049794192.34869, 4078615078.18888, 4099734769.5105424, 4106333930.8172708, 4112086089.5291395]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.228861477524617e-10, -1.1518871577586805e-10, -1.0739038161113458e-10, -9.957201019248336e-11, -9.175359599942863e-11, -8.393752251658099e-11, -7.612855518206292e-11, -6.829919492555242e-11, -6.046311625982798e-11, -5.259882589441911e-11, -4.4695256066373256e-11, -3.6632898738065524e-11, -2.8578486937147543e-11, -2.2244939854830227e-11, -2.0719442189369942e-11, -1.9258080573123338e-11, -1.3391690676774816e-11, -1.3048853315442034e-11, -1.048817276465347e-11, -5.515688753608195e-12, 2.114126130118577e-12, 9.810247493967472e-12, 1.760961607327097e-11, 2.5427453989790656e-11, 3.324640142582705e-11, 4.106198426992658e-11, 4.887144217582013e-11, 5.6700089812401494e-11, 6.453688137926817e-11, 7.240065096451723e-11, 8.030475078560881e-11, 8.837336268905058e-11, 9.642151637836689e-11, 1.0428007115979305e-10, 1.1195117848672621e-10, 1.194842354898052e-10]
charges = [-1.056058436722645e-15, -1.052377740196102e-15, -1.052626323172484e-15, -1.0529613337689617e-15, -1.0531865134737505e-15, -1.0530490156188537e-15, -1.0527737547477042e-15, -1.0501205957814216e-15, -1.0463213725600524e-15, -1.0385142028926684e-15, -1.0250962430518714e-15, -9.943945273536824e-16, -7.927208135924962e-16, -4.722709490520735e-16, -3.6988382718652887e-16, -2.5604514211875203e-16, 3.486539858545218e-16, 3.8914329358305785e-16, 6.973473142220962e-16, 1.0291879846130344e-15, 1.0266341600143404e-15, 1.0202492282886054e-15, 1.0199328447470171e-15, 1.0204669762231341e-15, 1.0206389391825667e-15, 1.0204695120314976e-15, 1.020542887172837e-15, 1.018277010107845e-15, 1.0081242128947668e-15, 9.92802111383649e-16, 9.695160770775279e-16, 9.282791063768066e-16, 7.24973434341788e-16, 3.0694595504598593e-16, -4.554610980534335e-16, -1.0542124023557396e-15]
gain_ratios = [0.7053197983617803, 1.0, 1.3703176215443487, 1.899763135109112]
pump_pulse = 4.65987021147007e-11
pump_delay = 7.67410400461859e-12
steer_vctrl = [0.2205, 0.3675, 0.5145]
steer_up = [1.9534943224e-05, 1.9248889622e-05, 1.8004982734e-05]
steer_down = [1.7990446776e-05, 1.8869770377999998e-05, 1.9035987266e-05]
preset_voltage = 0.36621504611823136
preset_resistance = 658.0328371546402
window_low = 0.18220375012474954
window_high = 0.552704847188125
rearm_low = 0.2189554296698608
rearm_high = 0.5174444680692364
resistance = 15999.999879259225
c1 = 7.989994844855975e-12
c2 = 2.0400000001238372e-13
step_unit = 0.03125
