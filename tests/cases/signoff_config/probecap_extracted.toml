# signoff-config test flow with an extracted scenario: the two libraries of probecap.toml
scenarios = ["fresh", "fresh_extracted"]
corners = ["tt_025C_1v80", "ss_n40C_1v44"]
cells = ["inv_1", "nand2_1"]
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

[extracted]
scenario = "fresh_extracted"
