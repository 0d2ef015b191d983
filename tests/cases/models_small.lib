* two-section model library for the deck tests
.lib tt
.param probecap_section = 1
.include devices_small.spice
.endl tt
.lib ff
.param probecap_other = 2
.endl ff
