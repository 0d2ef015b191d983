# Flow configuration of the configuration tests with a third corner, ss_n40C_1v44, the one further
# corner that both libraries ship. The held inverters are outside the inversion relation's range there.

scenarios = ["fresh", "aged_nmos_dominant", "fresh_extracted"]
corners = ["tt_025C_1v80", "ff_100C_1v95", "ss_n40C_1v44"]
cells = ["inv_2", "nand3_2", "a21oi_2", "mux2i_1", "xor2_1", "ebufn_4", "dfrtp_1", "nand2_1", "buf_1",
         "clkinv_1", "clkinv_2", "clkinvlp_2"]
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

[[library]]
name = "sky130_fd_sc_hdll"
short = "hdll"
liberty = "$PDK_ROOT/sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__{corner}.lib.gz"
lef = "$PDK_ROOT/sky130_fd_sc_hdll/lef/sky130_fd_sc_hdll_merged.lef"
netlist = "$PDK_ROOT/sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl"
netlist_format = "cdl"
# probecap extract reads the CDL after the GDS for the port order
layout = "$PDK_ROOT/sky130_fd_sc_hdll/gds/sky130_fd_sc_hdll.gds"
layout_format = "gds"
# the hdll header has no driver waveform
slew_index = "delay_table"

# Magic extraction (probecap extract)
[extract]
magicrc = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc"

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

# scenario characterised on the extracted netlists (probecap extract)
[extracted]
scenario = "fresh_extracted"
# Left out of the extracted libraries until their models pass; each stands in signoff/pending
# with its measured error.
left_out_corners = ["ff_100C_1v95"]
left_out_cells = ["sky130_fd_sc_hdll__a21oi_2"]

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

# Inversion voltage. The class cells set the shift bound at each scale of the scenario's
# shifts; the held cells are held to it under the scenario itself.
[vinv]
scenario = "aged_nmos_dominant"
class = ["clkinv_1", "clkinv_2", "clkinvlp_2"]
held = ["inv_2"]
scales = [0.5, 1.0, 2.0]
input = "A"
output = "Y"
# a case with less overdrive on either device is outside the relation's range
min_overdrive_v = 0.1
sweep_step_v = 0.001
# Corners where the held cells are outside the relation's range. Each is a range miss that stands
# in signoff/pending with its figures, and the held cells keep every check at the other corners.
outside_range_corners = ["ss_n40C_1v44"]
