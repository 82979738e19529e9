* PASS_GATE of pass_gate.spice without *.PININFO, so D, on a diffusion, is taken as an output
.subckt PASS_GATE D EN A Y VDD VSS
MN1 D EN Y VSS nmos w=1
MN2 Y A VSS VSS nmos w=1
MP1 Y A VDD VDD pmos w=1
.ends
