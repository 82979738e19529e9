* two stacks of three whose gate orders differ between the rows (A B C below, A C B above), so
* both can't be unbroken chains in one common gate order
.subckt CROSSED A B C Y VDD VSS
MN1 Y A n1 VSS nmos w=1
MN2 n1 B n2 VSS nmos w=1
MN3 n2 C VSS VSS nmos w=1
MP1 Y A p1 VDD pmos w=1
MP2 p1 C p2 VDD pmos w=1
MP3 p2 B VDD VDD pmos w=1
.ends
