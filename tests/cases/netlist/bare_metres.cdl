* widths and lengths in metres without a unit, under 1 mm
.SUBCKT inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.000999 l=1.3e-7
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12e-6 l=130.00n ng=1
.ENDS
