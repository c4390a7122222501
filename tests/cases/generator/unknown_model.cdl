.SUBCKT ib_test_bad_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_hv_nmos m=1 w=0.5u l=0.45u ng=1
.ENDS
