* Six inverters in a chain, one stage each. The cell is wider than 7.32 um, so without a contact on
* the ring's top strip the middle of the strip would lie more than 6 um from the tap contacts (LU.d1)
.subckt CHAIN6_STAGED A X VDD VSS
MN1 n1 A VSS VSS nmos w=1
MP1 n1 A VDD VDD pmos w=1
MN2 n2 n1 VSS VSS nmos w=1
MP2 n2 n1 VDD VDD pmos w=1
MN3 n3 n2 VSS VSS nmos w=1
MP3 n3 n2 VDD VDD pmos w=1
MN4 n4 n3 VSS VSS nmos w=1
MP4 n4 n3 VDD VDD pmos w=1
MN5 n5 n4 VSS VSS nmos w=1
MP5 n5 n4 VDD VDD pmos w=1
MN6 X n5 VSS VSS nmos w=1
MP6 X n5 VDD VDD pmos w=1
.ends
