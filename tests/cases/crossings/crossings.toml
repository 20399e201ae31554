kind = "models"
kit = "sky130"

[[spec]]
name = "vco_code"
figure = "vco.code_needed"
min = 2
max = 13

[[spec]]
name = "vco_vctrl"
figure = "vco.vctrl_7m5_v"
unit = "V"
stretch = true
