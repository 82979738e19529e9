* Four inverters in a chain, one stage each, so that the cell is wider than 4.8 um and its ring's
* top strip needs a contact at a seam (LU.d1)
.subckt CHAIN4_STAGED A X VDD VSS
MN1 n1 A VSS VSS nmos w=1
MP1 n1 A VDD VDD pmos w=1
MN2 n2 n1 VSS VSS nmos w=1
MP2 n2 n1 VDD VDD pmos w=1
MN3 n3 n2 VSS VSS nmos w=1
MP3 n3 n2 VDD VDD pmos w=1
MN4 X n3 VSS VSS nmos w=1
MP4 X n3 VDD VDD pmos w=1
.ends
