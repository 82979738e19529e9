* an inverter with a port B that no device touches
.subckt UNUSED_PORT A B Y VDD VSS
MN Y A VSS VSS nmos w=1
MP Y A VDD VDD pmos w=1
.ends
