* two-diode variant of cells/lsup_ccm_x1.cdl with a reservoir capacitor MCR on n6, for the ccm-ls study
* not a cell, its subcircuit keeps the name lsup_ccm_x1 so that benches/lsup_ccm_x1_sizing.sp runs it
.SUBCKT lsup_ccm_x1 A X VDD VDDH VSS
*.PININFO A:I X:O VDD:B VDDH:B VSS:B
MN7 n7 VDDH VDDH VSS sg13_hv_nmos m=1 w=3.0u l=450.00n ng=2
MN8 n6 n7 n7 VSS sg13_hv_nmos m=1 w=3.0u l=450.00n ng=2
MCR VSS n6 VSS VSS sg13_hv_nmos m=1 w=30.0u l=2.0u ng=13
MP1 n1 A n6 VDDH sg13_hv_pmos m=1 w=1.0u l=400.00n ng=1
MN1 n1 A VSS VSS sg13_hv_nmos m=1 w=600.00n l=450.00n ng=1
MP2 n2 n1 n6 VDDH sg13_hv_pmos m=1 w=1.2u l=400.00n ng=1
MN2 n2 n1 VSS VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MP3 n3 n2 n6 VDDH sg13_hv_pmos m=1 w=600.00n l=400.00n ng=1
MN3 n3 n2 VSS VSS sg13_hv_nmos m=1 w=300.00n l=450.00n ng=1
MN6 n4 VDDH n3 VSS sg13_hv_nmos m=1 w=600.00n l=450.00n ng=1
MNC n5 n4 n5 VSS sg13_hv_nmos m=1 w=500.00n l=450.00n ng=1
MN4 X n4 VSS VSS sg13_hv_nmos m=1 w=3.0u l=450.00n ng=2
MN5 n5 n2 VSS VSS sg13_hv_nmos m=1 w=1.2u l=450.00n ng=1
MP5 n5 X VDDH VDDH sg13_hv_pmos m=1 w=300.00n l=1.0u ng=1
MP4 X n5 VDDH VDDH sg13_hv_pmos m=1 w=1.2u l=400.00n ng=1
.ENDS
