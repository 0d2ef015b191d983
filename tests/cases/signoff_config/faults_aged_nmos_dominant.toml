# Faults of the aged signoff-config test flow

[[fault]]
name = "two"
patch = "tests/faults/two.patch"
fails = "spec:a_inv_1_sign"
