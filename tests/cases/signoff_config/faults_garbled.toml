# Faults file with a table header left open

[[fault]
name = "one"
patch = "tests/faults/one.patch"
