* the same NMOS written as one device of four fingers

.SUBCKT copies A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 nx A VSS VSS sg13_lv_nmos m=1 w=1.28u l=130.00n ng=4
MP0 Y nx VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 Y nx VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 nx A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
