* lef_demo: ports and directions for the LEF writer's tests, no real function
.SUBCKT lef_demo X A VDDH VDD VSS
*.PININFO X:O A:I VDDH:B VDD:B VSS:B
MN1 net1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 net1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 X net1 VSS VSS sg13_hv_nmos w=0.74u l=0.45u ng=1 m=1
MP2 X net1 VDDH VDDH sg13_hv_pmos w=1.5u l=0.45u ng=1 m=1
.ENDS
