* port order differs from the CDL on purpose
.subckt iso_and_x1 EN VSS
+ X A VDD
M0 X nx VSS VSS sg13_lv_nmos w=0.74u l=0.13u
M1 nx A net1 VSS sg13_lv_nmos w=0.64u l=0.13u
M2 net1 EN VSS VSS sg13_lv_nmos w=0.64u l=0.13u
M3 X nx VDD VDD sg13_lv_pmos w=1.12u l=0.13u
M4 nx A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
M5 nx EN VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XR0 VSS sub! / ptap1 r=207.099 w=955n l=955n
.ends
