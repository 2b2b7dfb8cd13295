# written by make plant-cases (benches/model.py --fit-only); loop model plant at ff, written by model.plant from block runs at ff (benches/model.py)
corner = "ff"
origin = "block runs at ff (benches/model.py)"
vdd = 0.735
fref = 250000000.0
band_codes = [0.0, 32.0, 64.0, 96.0, 127.0]
band_frequencies = [9446592429.04617, 6574068452.791955, 5027137227.186406, 4062543521.7479863, 3430382196.910742]
tuning_band = 99
tuning_vctrl = [0.147, 0.165375, 0.18375, 0.2296875, 0.275625, 0.3215625, 0.3675, 0.4134375, 0.459375, 0.5053124999999999, 0.55125, 0.569625, 0.588]
tuning_frequencies = [3938206098.751702, 3939681147.7869954, 3942261229.155043, 3953858127.468455, 3968350226.394517, 3982051502.866573, 3993929628.6105905, 4005664860.5768304, 4019901255.511271, 4033980741.340252, 4045318175.848964, 4049020101.8094544, 4052351414.069193]
charge_code = 1
charge_period = 2.5e-10
charge_errors = [-1.2459621774060644e-10, -1.1692423149008785e-10, -1.0913624427861536e-10, -1.0132089473878271e-10, -9.350685634867968e-11, -8.568460714172876e-11, -7.788759792600303e-11, -7.006859614401429e-11, -6.223761182424414e-11, -5.438520320160134e-11, -4.6524969675409757e-11, -3.851800154047147e-11, -3.036107028774238e-11, -2.239043251168871e-11, -2.1385343453340144e-11, -1.839707288731829e-11, -1.468200507303341e-11, -1.2598019325879563e-11, -9.725735212200326e-12, -7.2136301059795855e-12, 4.037702736066906e-13, 8.075763488953698e-12, 1.5862742433398665e-11, 2.367875371047837e-11, 3.149263662070792e-11, 3.931538375663094e-11, 4.7111576081471795e-11, 5.493139437066294e-11, 6.276187111624091e-11, 7.06147875411268e-11, 7.847451681469694e-11, 8.648198499913196e-11, 9.462892367950901e-11, 1.0260960902089167e-10, 1.1031755532815469e-10, 1.1778768925091417e-10]
charges = [-1.024619918927042e-15, -1.018574146330305e-15, -1.0177488948625055e-15, -1.0182298003599081e-15, -1.0180080657429527e-15, -1.018415401213705e-15, -1.0181412444123915e-15, -1.0185273971387734e-15, -1.0155741858037016e-15, -1.0082108910253897e-15, -9.964561084075351e-16, -9.741671318352128e-16, -8.885784852506046e-16, -5.479625546030335e-16, -4.8421672970136e-16, -2.5038458227158123e-16, 1.3393180521007022e-16, 3.852321957950214e-16, 7.311570622505237e-16, 9.215189722084418e-16, 9.512591677174674e-16, 9.44502751916333e-16, 9.447945292159327e-16, 9.456716274030493e-16, 9.455709285035217e-16, 9.45987865881654e-16, 9.450962306949918e-16, 9.45596517829026e-16, 9.425991741480376e-16, 9.35171991534394e-16, 9.217761722482075e-16, 8.983774016939994e-16, 8.093512979080182e-16, 4.715491108726099e-16, -2.1818240402637558e-16, -9.851386163063534e-16]
gain_ratios = [0.7196098325053997, 1.0, 1.354005736821513, 1.8530842397471332]
pump_pulse = 4.674409557725996e-11
pump_delay = 6.540332036584617e-12
steer_vctrl = [0.2205, 0.3675, 0.5145]
steer_up = [1.9534956842e-05, 1.924887694e-05, 1.8004969643e-05]
steer_down = [1.7990223158e-05, 1.886956306e-05, 1.9035780357e-05]
preset_voltage = 0.3662150564114915
preset_resistance = 658.032620651104
window_low = 0.18309080260326943
window_high = 0.5514745421523188
rearm_low = 0.21994073169360734
rearm_high = 0.5146011680914182
resistance = 15999.999879259225
c1 = 7.989994844855975e-12
c2 = 2.0400000001238372e-13
step_unit = 0.03125
