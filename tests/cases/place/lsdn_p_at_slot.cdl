* lsdn_x1 with MP0 as wide as the hv_in p slot (830 nm at the deck's values)

.SUBCKT lsdn_x1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 ab A VSS VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MP0 ab A VDD VDD sg13_hv_pmos m=1 w=830.00n l=400.00n ng=1
MN1 X ab VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP1 X ab VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
.ENDS
