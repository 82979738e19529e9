* an inverter in the PDK's format whose PMOS width is no number
.SUBCKT KIT_GARBLED Y A VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.1.2u l=130.00n ng=1
.ENDS
