# a side level that is neither 0 nor 1
[[cell]]
name = "ebufn_4"
[[cell.case]]
pin = "A"
side = { TE_B = 2 }
written = true
label = "A"
