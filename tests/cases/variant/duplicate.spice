* A second definition of probe_delvto_number, for the duplicate test
.subckt probe_delvto_number d g s b
Mprobe d g s b probe_number_model l = 1 w = 1
.model probe_number_model.0 nmos level = 54 version = 4.5
.ends probe_delvto_number
