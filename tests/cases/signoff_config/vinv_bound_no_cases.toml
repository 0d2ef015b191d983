# Bound file without its class cases
[bound]
shift_error_pct = 4.5
