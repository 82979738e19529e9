* An NMOS pass device from D onto Y, the output of an inverter of A. D reaches a diffusion only, so
* its direction comes from *.PININFO.
.subckt PASS_GATE D EN A Y VDD VSS
*.PININFO D:I EN:I A:I Y:O VDD:B VSS:B
MN1 D EN Y VSS nmos w=1
MN2 Y A VSS VSS nmos w=1
MP1 Y A VDD VDD pmos w=1
.ends
