# Flow configuration of the inversion-voltage flow test of a corner outside the relation's range:
# hd inv_2 and clkinv_1 at tt and at ss_n40C_1v44, where both devices switch below threshold

scenarios = ["fresh"]
corners = ["tt_025C_1v80", "ss_n40C_1v44"]
cells = ["inv_2", "clkinv_1"]
models = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"

[[library]]
name = "sky130_fd_sc_hd"
short = "hd"
liberty = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__{corner}.lib"
lef = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
netlist = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
netlist_format = "spice"
slew_index = "driver_waveform"

# input-charge bench timing; a sequence is laid out in slots of the slowest ramp of the run
[bench]
lead_ns = 0.1
settle_ns = 1.5
tail_ns = 1.0
# largest time step as a fraction of the shorter ramp
max_step_per_ramp = 0.01
# side waveforms of sequenced cases: the start of a release, and the high time of a pulse
release_ns = 0.3
pulse_width_ns = 0.5

# Scenarios whose aged netlists (probecap age) and Id-Vg proof (probecap idvg) are made, and
# the Id-Vg sweep. Every device that the cells use is swept; the devices listed here are
# swept as well, at the geometries of the cells' devices of their polarity.
[ageing]
scenarios = ["aged_nmos_dominant"]
devices = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"]
sweep_step_v = 0.005
# second drain bias, beside VDD/2
linear_vds_v = 0.05
# K window starts this far above the threshold and ends at the supply
k_window_offset_v = 0.1
k_fit_min_r2 = 0.9
k_fit_min_points = 5
# The proof ages every device by the default scenario's |Vth| shift alone (config/spec.toml),
# which it must read back within the tolerance, and by proof_u0_ratio alone, which must lower
# K. The default scenario's NMOS mobility change is applied to both polarities, so that the
# PMOS variants' mulu0 is proven too although the scenario leaves PMOS mobility alone.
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
outside_range_corners = ["ss_n40C_1v44"]
