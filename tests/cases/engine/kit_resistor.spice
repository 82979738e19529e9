* an inverter in the PDK's format with a resistor in its output
.SUBCKT KIT_RESISTOR Y A VDD VSS
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
R0 n1 Y rppd w=0.5u l=1u
.ENDS
