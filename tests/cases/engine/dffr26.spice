* DFFR26: the 26-device flip-flop that DFFR_X1 was, with a second clock inverter; the test input of
* the guide orders of the aligned space (engine/tests/test_euler.cpp). Q takes D on the rising edge of
* CLK, and is cleared while RESET_B is low.
* Each storage node is written through a transmission gate while the clocked gate that keeps it
* is off, so no write is ratioed and no keeper is overpowered. RESET_B holds the master's NAND at
* 1 and the slave's clocked NAND at 1, so Q is low whatever CLK does.
* Nets: cn = !CLK, c = !cn; master mA, mb = !(mA & RESET_B); slave sA, sb = !sA; Q = !sA.
.subckt DFFR26 D CLK RESET_B Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B
* clock buffers
MNC1 cn CLK VSS VSS nmos w=1
MPC1 cn CLK VDD VDD pmos w=1
MNC2 c cn VSS VSS nmos w=1
MPC2 c cn VDD VDD pmos w=1
* master latch: open while CLK is low
MNM1 D cn mA VSS nmos w=1
MPM1 D c mA VDD pmos w=1
MNM2 mb mA nm1 VSS nmos w=1
MNM3 nm1 RESET_B VSS VSS nmos w=1
MPM2 mb mA VDD VDD pmos w=1
MPM3 mb RESET_B VDD VDD pmos w=1
MNM4 mA c nm2 VSS nmos w=1
MNM5 nm2 mb VSS VSS nmos w=1
MPM4 mA cn pm2 VDD pmos w=1
MPM5 pm2 mb VDD VDD pmos w=1
* slave latch: open while CLK is high
MNS1 mb c sA VSS nmos w=1
MPS1 mb cn sA VDD pmos w=1
MNS2 sb sA VSS VSS nmos w=1
MPS2 sb sA VDD VDD pmos w=1
MNS3 sA cn ns1 VSS nmos w=1
MNS4 ns1 sb ns2 VSS nmos w=1
MNS5 ns2 RESET_B VSS VSS nmos w=1
MPS3 sA c ps1 VDD pmos w=1
MPS4 ps1 sb VDD VDD pmos w=1
MPS5 ps1 RESET_B VDD VDD pmos w=1
* output
MNO1 Q sA VSS VSS nmos w=1
MPO1 Q sA VDD VDD pmos w=1
.ends
