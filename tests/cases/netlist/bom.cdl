.SUBCKT inv Y A VDD VSS
* a byte-order mark before the first card, as some editors write one
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=640n l=130n
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
.ENDS
