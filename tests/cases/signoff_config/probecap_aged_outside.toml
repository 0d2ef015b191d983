# signoff-config test flow with an aged scenario, as probecap_aged.toml, with inv_1 listed outside
# the inversion relation's range at ss_n40C_1v44
scenarios = ["fresh", "aged_nmos_dominant"]
corners = ["tt_025C_1v80", "ss_n40C_1v44"]
cells = ["inv_1", "nand2_1", "clkinv_1"]
models = "tests/cases/models_small.lib"

[[library]]
name = "nokit_a"
short = "a"
liberty = "tests/cases/signoff_config/nokit_a__{corner}.lib"
lef = "tests/cases/kit_small.lef"
netlist = "tests/cases/devices_small.spice"
netlist_format = "spice"
slew_index = "driver_waveform"

[[library]]
name = "nokit_b"
short = "b"
liberty = "tests/cases/signoff_config/nokit_b__{corner}.lib"
lef = "tests/cases/kit_small.lef"
netlist = "tests/cases/devices_small.spice"
netlist_format = "cdl"
slew_index = "driver_waveform"

[bench]
lead_ns = 0.1
settle_ns = 1.5
tail_ns = 1.0
max_step_per_ramp = 0.01
release_ns = 0.3
pulse_width_ns = 0.5

[ageing]
scenarios = ["aged_nmos_dominant"]
devices = []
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
held = ["inv_1"]
scales = [0.5, 1.0, 2.0]
input = "A"
output = "Y"
min_overdrive_v = 0.1
sweep_step_v = 0.001
outside_range_corners = ["ss_n40C_1v44"]
