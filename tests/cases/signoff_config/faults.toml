# Faults of the signoff-config test flow

[[fault]]
name = "one"
patch = "tests/faults/one.patch"
command = "make check-direct"
says = "MISS"
