.SUBCKT ib_test_step_2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n1 A n2 VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MN1 n2 B VSS VSS sg13_lv_nmos m=1 w=0.6u l=0.13u ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MP1 n1 B VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
MN2 Y n1 VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
MP2 Y n1 VDD VDD sg13_lv_pmos m=1 w=1.0u l=0.13u ng=1
.ENDS
