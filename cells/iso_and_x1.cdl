* iso_and_x1, isolation AND on VDD

.SUBCKT iso_and_x1 A EN X VDD VSS
*.PININFO A:I EN:I X:O VDD:B VSS:B
MN0 nx A net1 VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN1 net1 EN VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MN2 X nx VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 nx EN VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP1 nx A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP2 X nx VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
