# NMOS by relative shift, PMOS by power-law stress at the upper bound of the temperature range
name = "stressed_pmos"
label = "test case, not a prediction for sky130"

[nmos]
vth_shift_rel = 0.06
mobility_rel = -0.35
source = "test case"

[pmos]
mobility_rel = -0.1
source = "test case"

[pmos.stress]
a_v = 50.0
beta_per_v = 1.5
voltage_v = 1.8
ea_ev = 0.5
temperature_c = 125.0
time_s = 1e8
n = 0.25
