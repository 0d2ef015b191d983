* Small model library for the model walker tests
* .include parts/never_read.spice

.lib typ
.param corner_scale=1
.include parts/params_typ.spice
.include "parts/devices.spice"
.endl typ

.LIB slow
.param corner_scale=1.2
.INC parts/params_slow.spice
.include 'parts/devices.spice'
.ENDL slow
