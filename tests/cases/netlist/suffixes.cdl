* every suffix, each device 1 um wide and 0.13 um long

.SUBCKT suffixes D G S B
*.PININFO G:I D:B S:B B:B
MF D G S B sg13_lv_nmos w=1000000000f l=130000000f
MP D G S B sg13_lv_nmos w=1000000p l=130000p
MN D G S B sg13_lv_nmos w=1000n l=130n
MU D G S B sg13_lv_nmos w=1u l=0.13u
MM D G S B sg13_lv_nmos w=0.001m l=0.00013m
MK D G S B sg13_lv_nmos w=0.000000001k l=1.3e-10k
MG D G S B sg13_lv_nmos w=0.000000000001meg l=1.3e-13meg
MX D G S B sg13_lv_nmos w=1e-6 l=1.3e-7
MUU D G S B sg13_lv_nmos w=1U l=130N
MGG D G S B sg13_lv_nmos w=1E-12MEG l=1.3E-13Meg
MMM D G S B sg13_lv_nmos w=.001M l=+.00013M
.ENDS

* the smallest positive values still pass
.SUBCKT smallest D G S B
*.PININFO G:I D:B S:B B:B
MT D G S B sg13_lv_nmos w=1f l=1f ng=1 m=1
.ENDS
