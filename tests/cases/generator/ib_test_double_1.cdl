.SUBCKT ib_test_double_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP0 n A VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
MN1 Y n VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP1 Y n VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
.ENDS
