* Test devices
.include ../shared/resistor.spice
