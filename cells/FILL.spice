* FILL: rails, wells, implants and the ring's sides; no device
.subckt FILL VDD VSS
*.PININFO VDD:B VSS:B
.ends
