* Small device subcircuits for the variant tests
.param sw_probe_vth0 = 0.01

.subckt probe_no_m d g s b
.param l = 1 w = 1
rdummy d s 1k
.model probe_model.0 nmos level = 54 version = 4.5
.ends probe_no_m

.subckt probe_two_m d g s b
.param l = 1 w = 1
mfirst d g s b probe_model l = {l} w = {w}
* the second M statement starts after this comment
msecond d g s b probe_model l = {l} w = {w}
.model probe_model.0 nmos level = 54 version = 4.5
.ends probe_two_m

.subckt probe_no_bins d g s b
.param l = 1 w = 1
Mprobe d g s b probe_missing_model l = {l} w = {w}
.model probe_other_model.0 nmos level = 54 version = 4.5
.ends probe_no_bins

.subckt probe_delvto_number d g s b
.param l = 1 w = 1
Mprobe d g s b probe_number_model l={l} w={w} delvto=0.012
.model probe_number_model.0 nmos level = 54 version = 4.5
+ lmin = 1e-7 lmax = 1e-6
.model probe_number_model.1 nmos level = 54 version = 4.5
+ lmin = 1e-6 lmax = 1e-5
.ends probe_delvto_number

.subckt probe_delvto_quoted d g s b  mult=1
.param l = 1 w = 1
Mprobe d g s b probe_quoted_model
+ l = {l} w = {w}

* + mulu0 = 1.1
+ delvto = 'sw_probe_vth0*(1+0.1/l)'
.model probe_quoted_model pmos level = 54 version = 4.5
.ends probe_delvto_quoted

.subckt probe_mulu0 d g s b
.param l = 1 w = 1 sw_probe_u0 = 0.98
MPROBE d g s b probe_mobility_model l = {l} w = {w}
+ delvto={sw_probe_vth0*{1+0.1/l}} mulu0 = {sw_probe_u0}
.model probe_mobility_model.0 nmos(level = 54 version = 4.5)
.model probe_mobility_model.1 nmos(level = 54 version = 4.5)
.model probe_mobility_model.2 nmos(level = 54 version = 4.5)
.ends probe_mulu0

.subckt probe_mixed d g s b
Mprobe d g s b probe_mixed_model l = 1 w = 1
.model probe_mixed_model.0 nmos level = 54
.model probe_mixed_model.1 pmos level = 54
.ends probe_mixed
