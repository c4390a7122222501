.SUBCKT ib_test_units_1 A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=130.00n ng=1
.ENDS
