.SUBCKT ib_test_latch_1 D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MN0 clkn CLK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 clkn CLK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 clkp clkn VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 clkp clkn VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN2 m1 clkn D VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP2 m1 clkp D VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN3 Q m1 VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 Q m1 VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN4 m3 Q VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP4 m3 Q VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN5 m1 clkp m3 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP5 m1 clkn m3 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS
