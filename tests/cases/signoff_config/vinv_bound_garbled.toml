# Bound file with its table header left open
[bound
shift_error_pct = 4.5
