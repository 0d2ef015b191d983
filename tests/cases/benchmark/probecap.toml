# Flow configuration of the benchmark sample test: every optional table, with cells and a
# corner that the sample leaves out

scenarios = ["fresh", "aged_nmos_dominant", "fresh_extracted"]
corners = ["tt_025C_1v80", "ff_100C_1v95"]
cells = ["inv_2", "nand3_2", "clkinv_1"]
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

[extracted]
scenario = "fresh_extracted"
left_out_corners = ["ff_100C_1v95"]
left_out_cells = ["sky130_fd_sc_hd__clkinv_1"]

[ageing]
scenarios = ["aged_nmos_dominant"]
devices = ["sky130_fd_pr__nfet_01v8"]
sweep_step_v = 0.005
linear_vds_v = 0.05
k_window_offset_v = 0.1
k_fit_min_r2 = 0.9
k_fit_min_points = 5
vth_shift_tolerance_mv = 2.0
proof_u0_ratio = 0.65

[vinv]
scenario = "aged_nmos_dominant"
class = ["clkinv_1"]
held = ["inv_2"]
scales = [0.5, 1.0]
input = "A"
output = "Y"
min_overdrive_v = 0.1
sweep_step_v = 0.001

[benchmark]
max_difference_ff = 0.001
