* a port that is not a pin name
.SUBCKT hash_port Y EN#1 VDD VSS
*.PININFO EN#1:I Y:O VDD:B VSS:B
MN0 Y EN#1 VSS VSS sg13_lv_nmos w=640n l=130n
MP0 Y EN#1 VDD VDD sg13_lv_pmos w=1.12u l=130n
.ENDS
