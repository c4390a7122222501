.SUBCKT ib_test_dff_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MN0 clkn CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 clkn CLK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 clkp clkn VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 clkp clkn VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN2 m1 clkn D VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 m1 clkp D VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN3 m2 m1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 m2 m1 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN4 m3 m2 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP4 m3 m2 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN5 m1 clkp m3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 m1 clkn m3 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN6 s1 clkp m2 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP6 s1 clkn m2 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN7 Q s1 VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP7 Q s1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN8 s3 Q VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP8 s3 Q VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN9 s1 clkn s3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP9 s1 clkp s3 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS
