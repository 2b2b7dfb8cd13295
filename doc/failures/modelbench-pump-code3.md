# Pump gain code 3 gives the charge of code 2

With the pump's gain decode built from pass gates, the model bench found the charge at gain codes 2 and 3 equal within 1 aC at every point about the pump's zero, at ff (1.00 fC at 9.7 ps) and at ss, where code 1 even gave more than either (0.70 against 0.63 fC at −24.8 ps), so the fit refused gain ratios that do not rise with the code. The pull-down on `code3_select` is gated by `gain1`, so it is on exactly when the pass gates carry `gain0` onto that node, and it fights `gain0` (code 3) instead of parking the node while `gain1` is low (codes 0 and 1, where the node floats). Its gate must be `code2_b`, so that it parks the node while `gain1` is low.
