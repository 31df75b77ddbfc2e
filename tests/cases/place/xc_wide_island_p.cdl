* lsup_xc_x1 with an output PMOS finger wider than the VDDH island holds

.SUBCKT lsup_xc_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MN0 ab A VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP0 ab A VDD VDD sg13_lv_pmos m=1 w=450.00n l=130.00n ng=1
MN1 qb A VSS VSS sg13_hv_nmos m=1 w=1.9u l=450.00n ng=1
MN2 q ab VSS VSS sg13_hv_nmos m=1 w=1.9u l=450.00n ng=1
MP1 qb q VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MP2 q qb VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=450.00n ng=1
MN3 X qb VSS VSS sg13_hv_nmos m=1 w=800.00n l=450.00n ng=1
MP3 X qb VDDH VDDH sg13_hv_pmos m=1 w=3.0u l=400.00n ng=1
.ENDS
