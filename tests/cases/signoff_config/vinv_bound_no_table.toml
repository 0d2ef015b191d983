# Bound file with the bound outside its table
shift_error_pct = 4.5
