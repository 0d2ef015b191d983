# cut-off table
[[cell]
name = "ebufn_4"
