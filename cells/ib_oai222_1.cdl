.SUBCKT ib_oai222_1 A1 A2 B1 B2 C1 C2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C1:I C2:I Y:O VDD:B VSS:B
MP0 Y A1 pa VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP1 pa A2 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP2 Y B1 pb VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP3 pb B2 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP4 Y C1 pc VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MP5 pc C2 VDD VDD sg13_lv_pmos m=1 w=0.94u l=0.13u ng=1
MN0 Y A1 n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 Y A2 n1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 n1 B1 n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 n1 B2 n2 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 n2 C1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN5 n2 C2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
