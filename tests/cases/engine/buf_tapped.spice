* A buffer whose middle node Y is a pin as well, so that in two stages Y both crosses the seam and
* has its pin in one of the two stages
.subckt BUF_TAPPED A X Y VDD VSS
MN1 Y A VSS VSS nmos w=1
MP1 Y A VDD VDD pmos w=1
MN2 X Y VSS VSS nmos w=1
MP2 X Y VDD VDD pmos w=1
.ends
