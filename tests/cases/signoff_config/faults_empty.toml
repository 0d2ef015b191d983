# Faults file with no fault in it
