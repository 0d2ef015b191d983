# a side waveform that the bench does not know
[[cell]]
name = "dfrtp_1"
[[cell.case]]
pin = "D"
side = { CLK = 0, RESET_B = "glitch" }
written = true
label = "D"
