# Bound file whose bound is a string
[bound]
shift_error_pct = "4.5"
