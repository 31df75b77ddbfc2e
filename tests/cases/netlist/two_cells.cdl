* two subcircuits, picked by name

.SUBCKT lv_inv Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=740n l=130n
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130n
.ENDS lv_inv

.SUBCKT hv_inv Y A VDDH VSS
*.PININFO A:I Y:O VDDH:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=600n l=450n
MP0 Y A VDDH VDDH sg13_hv_pmos w=1.2u l=400n
.ENDS hv_inv
.END
