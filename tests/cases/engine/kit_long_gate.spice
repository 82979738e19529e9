* an inverter in the PDK's format with a 0.15 um gate: the cells are drawn at 0.13 um only
.SUBCKT KIT_LONG_GATE Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=150.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
