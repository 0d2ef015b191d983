# an expected output level that is neither 0 nor 1
[[cell]]
name = "dfrtp_1"
[[cell.case]]
pin = "D"
side = { CLK = 0, RESET_B = "release" }
written = true
label = "D"
expect_fall = { Q = 2 }
