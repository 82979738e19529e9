* a NOR2 whose B PMOS is two in parallel, so the PMOS row holds two gates of one net
.subckt NOR2_PAR A B Y VDD VSS
MN1 Y B VSS VSS nmos w=1.1
MN2 Y A VSS VSS nmos w=1.1
MP1 Y B p1 VDD pmos w=1.1
MP2 Y B p1 VDD pmos w=1.1
MP3 p1 A VDD VDD pmos w=1.1
.ends
