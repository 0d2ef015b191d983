# Bound file whose bound is zero
[bound]
shift_error_pct = 0
