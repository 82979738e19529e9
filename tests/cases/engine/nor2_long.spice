* a NOR2 whose NMOS are each two devices in series on one gate, and whose B PMOS is two in
* parallel, so each row holds two gates of one net
.subckt NOR2_LONG A B Y VDD VSS
MN1 Y B n1 VSS nmos w=1.1
MN2 n1 B VSS VSS nmos w=1.1
MN3 Y A n2 VSS nmos w=1.1
MN4 n2 A VSS VSS nmos w=1.1
MP1 Y B p1 VDD pmos w=1.1
MP2 Y B p1 VDD pmos w=1.1
MP3 p1 A VDD VDD pmos w=1.1
.ends
