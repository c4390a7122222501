.SUBCKT ib_test_length_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MN1 Y n1 VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.15u ng=1
MP1 Y n1 VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
.ENDS
