* every character that a pin name may hold
.SUBCKT pin_names Y a_1[0] b<2>.c! _D VDD VSS
*.PININFO a_1[0]:I b<2>.c!:I _D:I Y:O VDD:B VSS:B
MN0 Y a_1[0] n1 VSS sg13_lv_nmos w=640n l=130n
MN1 n1 b<2>.c! n2 VSS sg13_lv_nmos w=640n l=130n
MN2 n2 _D VSS VSS sg13_lv_nmos w=640n l=130n
MP0 Y a_1[0] VDD VDD sg13_lv_pmos w=1.12u l=130n
.ENDS
