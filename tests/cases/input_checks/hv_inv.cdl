* an hv inverter alone, so that no device uses the VDD rail
.SUBCKT hv_inv A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 Y A VSS VSS sg13_hv_nmos w=600n l=450n
MP0 Y A VDDH VDDH sg13_hv_pmos w=1.2u l=400n
.ENDS
