# findings test flow: nand3_2 of hd and hdll at tt
scenarios = ["fresh"]
corners = ["tt_025C_1v80"]
cells = ["nand3_2"]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

[[library]]
name = "sky130_fd_sc_hd"
short = "hd"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
netlist_format = "spice"
slew_index = "driver_waveform"

[[library]]
name = "sky130_fd_sc_hdll"
short = "hdll"
liberty = "$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz"
lef = "$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"
netlist = "$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"
netlist_format = "cdl"
slew_index = "delay_table"

[bench]
lead_ns = 0.1
settle_ns = 1.5
tail_ns = 1.0
max_step_per_ramp = 0.01
release_ns = 0.3
pulse_width_ns = 0.5
