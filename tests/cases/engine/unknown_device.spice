* an inverter with a thick-oxide NMOS, which the cells do not use
.subckt UNKNOWN A Y VDD VSS
MN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
MP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
