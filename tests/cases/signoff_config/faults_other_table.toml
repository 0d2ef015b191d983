# Faults file that also holds a corner

[[fault]]
name = "one"
patch = "tests/faults/one.patch"
command = "make check-direct"
says = "MISS"

[[corner]]
name = "tt_025C_1v80"
