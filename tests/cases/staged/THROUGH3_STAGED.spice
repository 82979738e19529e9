* Three inverters, one stage each. The first drives the third, so n1 passes through the middle
* stage with no terminal there
.subckt THROUGH3_STAGED A B X Y VDD VSS
MN1 n1 A VSS VSS nmos w=1
MP1 n1 A VDD VDD pmos w=1
MN2 X B VSS VSS nmos w=1
MP2 X B VDD VDD pmos w=1
MN3 Y n1 VSS VSS nmos w=1
MP3 Y n1 VDD VDD pmos w=1
.ends
