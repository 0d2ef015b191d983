# probecap extract test flow: hd only, with a cell that no kit library holds
scenarios = ["fresh"]
corners = ["tt_025C_1v80"]
cells = ["inv_2", "nokit_cell"]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

[[library]]
name = "sky130_fd_sc_hd"
short = "hd"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
netlist_format = "spice"
layout = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag"
layout_format = "mag"
slew_index = "driver_waveform"

[extract]
magicrc = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

[bench]
lead_ns = 0.1
settle_ns = 1.5
tail_ns = 1.0
max_step_per_ramp = 0.01
release_ns = 0.3
pulse_width_ns = 0.5
