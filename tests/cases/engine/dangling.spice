* a PMOS drain on a net Z that nothing else touches, so Y has no pull-up
.subckt DANGLING A Y VDD VSS
MN Y A VSS VSS nmos w=1
MP Z A VDD VDD pmos w=1
.ends
