# written by make plant-cases (benches/model.py --fit-only); loop model plant at tt, written by model.plant from block runs at tt (benches/model.py)
corner = "tt"
origin = "block runs at tt (benches/model.py)"
vdd = 0.7
fref = 250000000.0
band_codes = [0.0, 32.0, 64.0, 96.0, 127.0]
band_frequencies = [6709632283.905327, 4909468899.834729, 3861255277.435689, 3175915767.6354704, 2709757647.1308336]
tuning_band = 59
tuning_vctrl = [0.13999999999999999, 0.1575, 0.175, 0.21875, 0.26249999999999996, 0.30624999999999997, 0.35, 0.39375, 0.4375, 0.48124999999999996, 0.5249999999999999, 0.5425, 0.5599999999999999]
tuning_frequencies = [3934390077.8429327, 3937107828.4575276, 3940905499.6738214, 3954095111.5222344, 3968853295.313679, 3982779714.3882837, 3995623614.7360153, 4008729067.4963136, 4023739881.9298306, 4039053018.68895, 4052559053.06111, 4057257807.161614, 4061576870.029629]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.1848616991680695e-10, -1.1074816133497551e-10, -1.0294273240941471e-10, -9.512639707437138e-11, -8.730211246297404e-11, -7.945920810318491e-11, -7.162308718272814e-11, -6.375543958847403e-11, -5.5824523164919155e-11, -4.7779977781852616e-11, -3.971132326012778e-11, -3.175488815954414e-11, -2.71605974300157e-11, -2.419442423955043e-11, -2.396987284391733e-11, -1.8370364194139455e-11, -1.6416303597963923e-11, -1.5501535384424615e-11, -8.906691462348237e-12, -1.1516002014744787e-12, 6.513316556532894e-12, 1.4251812397257174e-11, 2.205675586657316e-11, 2.98735723374336e-11, 3.7697360696177076e-11, 4.5540751029876425e-11, 5.337635798093296e-11, 6.124448574316358e-11, 6.917956131818992e-11, 7.721867984051622e-11, 8.528805237831955e-11, 9.324510786717888e-11, 1.0103020885165482e-10, 1.0858380132510543e-10, 1.1609440255163302e-10, 1.2384842413406011e-10]
charges = [-1.3883609279177365e-15, -1.38724744090836e-15, -1.387158565763339e-15, -1.387413716673786e-15, -1.3870833186156227e-15, -1.3840267570031954e-15, -1.377489087378079e-15, -1.3668700460925829e-15, -1.3478943174346852e-15, -1.298912220492812e-15, -1.1210467260397082e-15, -7.671095413002189e-16, -4.686424050331135e-16, -2.3191147943799526e-16, -2.1239328457761805e-16, 3.2627030796203516e-16, 5.34200189554209e-16, 6.326440065317858e-16, 1.2027527261383341e-15, 1.284276290874686e-15, 1.2814812573033374e-15, 1.2801305227767993e-15, 1.2802682338140408e-15, 1.2805047433232607e-15, 1.2802016945293812e-15, 1.276945130496187e-15, 1.2686728048215944e-15, 1.2559457815484776e-15, 1.23434775307843e-15, 1.1830615437176615e-15, 1.005737336827655e-15, 6.518978858110764e-16, 8.933635361160043e-17, -6.545710583651537e-16, -1.3074471212123622e-15, -1.3899645929598098e-15]
gain_ratios = [0.7237697342480282, 1.0, 1.3467190142992453, 1.825580062464028]
pump_pulse = 8.011408612859375e-11
pump_delay = 9.354278870380818e-12
steer_vctrl = [0.21, 0.35, 0.48999999999999994]
steer_up = [1.8080390840000002e-05, 1.7792250049999998e-05, 1.644462547e-05]
steer_down = [1.671490916e-05, 1.758550995e-05, 1.773339453e-05]
preset_voltage = 0.35075343152214145
preset_resistance = 999.7333211365877
window_low = 0.17518680914514156
window_high = 0.5257550773386455
rearm_low = 0.2102498793178144
rearm_high = 0.49068812536788137
resistance = 19999.999794572184
c1 = 9.399986883954762e-12
c2 = 2.4000000000673673e-13
step_unit = 0.03125
