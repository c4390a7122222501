.SUBCKT inverter A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
