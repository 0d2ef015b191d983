# configuration without its [bench] table
scenarios = ["fresh"]
corners = ["tt_025C_1v80"]
cells = ["inv_2"]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

[[library]]
name = "sky130_fd_sc_hd"
short = "hd"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
netlist_format = "spice"
slew_index = "driver_waveform"
