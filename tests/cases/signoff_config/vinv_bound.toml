# Inversion-voltage bound of the signoff-config tests. A test input, not a measured bound.
[bound]
shift_error_pct = 4.5

[[case]]
library = "nokit_a"
cell = "clkinv_1"
corner = "tt_025C_1v80"
in_range = true
shift_error_pct = -3.1

[[case]]
library = "nokit_a"
cell = "clkinv_1"
corner = "ss_n40C_1v44"
in_range = true
shift_error_pct = 4.4

[[case]]
library = "nokit_b"
cell = "clkinv_1"
corner = "tt_025C_1v80"
in_range = true
shift_error_pct = 2.0

[[case]]
library = "nokit_b"
cell = "clkinv_1"
corner = "ss_n40C_1v44"
in_range = false
shift_error_pct = -40.0
