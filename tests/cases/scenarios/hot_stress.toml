# NMOS by power-law stress above the upper bound of the temperature range, PMOS by relative shift
name = "hot_stress"
label = "test case, not a prediction for sky130"

[nmos]
mobility_rel = -0.2
source = "test case"

[nmos.stress]
a_v = 50.0
beta_per_v = 1.5
voltage_v = 1.8
ea_ev = 0.5
temperature_c = 130.0
time_s = 1e8

[pmos]
vth_shift_rel = 0.01
mobility_rel = 0
source = "test case"
