* continuation lines, suffixes, comments and fingers

.subckt cont_cell Y A
+ VDD VSS  $ supplies on a continuation line
*.PININFO A:I Y:O
*.pininfo VDD:B
*.PININFO VSS:B $ third PININFO line

* a comment between the parts of MN0
MN0 Y A VSS VSS sg13_lv_nmos
+ w=2u

* another one
+ L=130n ng=2   $ two fingers of 1 um
MP0 Y A VDD VDD sg13_lv_pmos W = 4.48U L=0.13u NG=4.0 M=2
mn1 Y A VSS VSS sg13_hv_nmos w=0.000001 l=450E-9
MP1 Y A VDD VDD SG13_HV_PMOS w=1.5e-3m l=.45u
.Ends cont_cell
