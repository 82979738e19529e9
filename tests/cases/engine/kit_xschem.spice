* a NAND2 as xschem exports it with the PDK's symbols: X devices, SI units, each PMOS in two fingers, and .end
.subckt KIT_XSCHEM Y A B VDD VSS
XM1 Y A n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XM2 n1 B VSS VSS sg13_lv_nmos w=7.4e-7 l=1.3e-7 ng=1 m=1
XM3 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XM4 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=2
.ends
.end
