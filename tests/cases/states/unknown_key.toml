# a case with a key that the reader does not know
[[cell]]
name = "ebufn_4"
[[cell.case]]
pin = "A"
side = { TE_B = 1 }
written = true
label = "A"
when = "always"
