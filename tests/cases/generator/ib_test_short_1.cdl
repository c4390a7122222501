.SUBCKT ib_test_short_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.12u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
.ENDS
