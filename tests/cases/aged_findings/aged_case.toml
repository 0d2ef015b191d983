# Scenario of the aged findings test
name = "aged_case"
label = "test case, not a prediction for sky130"

[nmos]
vth_shift_rel = 0.06
mobility_rel = -0.35
source = "test case"

[pmos]
vth_shift_rel = 0.01
mobility_rel = 0
source = "test case"
