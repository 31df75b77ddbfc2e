* length without a unit, meant as 0.13 um
.SUBCKT inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=640n l=130n
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13 ng=1
.ENDS
