# Limits of the signoff-config test flow
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_025C_1v80"
process = "tt"
vdd = 1.8
temp = 25
