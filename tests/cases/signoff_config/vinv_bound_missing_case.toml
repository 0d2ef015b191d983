# Bound file that lacks the case of nokit_b clkinv_1 at ss_n40C_1v44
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

