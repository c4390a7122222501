.SUBCKT ib_test_double_5 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MN1 n A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MN2 n A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MN3 n A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP0 n A VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MP1 n A VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MP2 n A VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MP3 n A VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MN4 Y n VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MN5 Y n VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MN6 Y n VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MN7 Y n VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP4 Y n VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MP5 Y n VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MP6 Y n VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MP7 Y n VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
.ENDS
