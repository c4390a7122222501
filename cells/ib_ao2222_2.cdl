.SUBCKT ib_ao2222_2 A1 A2 B1 B2 C1 C2 D1 D2 X VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C1:I C2:I D1:I D2:I X:O VDD:B VSS:B
MP0 pab A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 pab A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP2 ab B1 pab VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP3 ab B2 pab VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP4 pcd C1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP5 pcd C2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP6 cd D1 pcd VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP7 cd D2 pcd VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP8 X ab VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP9 X ab VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP10 X cd VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP11 X cd VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN0 ab A1 na VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 na A2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 ab B1 nb VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 nb B2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN4 cd C1 nc VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN5 nc C2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN6 cd D1 nd VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN7 nd D2 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN8 X ab nx0 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN9 nx0 cd VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN10 X ab nx1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN11 nx1 cd VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
