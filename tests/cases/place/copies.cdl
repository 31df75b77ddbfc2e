* m copies of a two-finger NMOS, drawn as four fingers

.SUBCKT copies A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 nx A VSS VSS sg13_lv_nmos m=2 w=640.00n l=130.00n ng=2
MP0 Y nx VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN1 Y nx VSS VSS sg13_lv_nmos m=1 w=640.00n l=130.00n ng=1
MP1 nx A VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
.ENDS
