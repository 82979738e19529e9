* an inverter whose NMOS is in base units and whose PMOS is in the PDK's format
.subckt KIT_MIXED Y A VDD VSS
MN0 Y A VSS VSS nmos w=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ends
