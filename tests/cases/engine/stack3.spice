* a NAND3-like test input: three NMOS in series, so one row holds a stack of three gates
.subckt STACK3 A B C Y VDD VSS
MN1 Y A n1 VSS nmos w=1
MN2 n1 B n2 VSS nmos w=1
MN3 n2 C VSS VSS nmos w=1
MP1 Y A VDD VDD pmos w=1
MP2 Y B VDD VDD pmos w=1
MP3 Y C VDD VDD pmos w=1
.ends
