* NAND6 from kit cells: two NAND3, a NOR2 and an inverter
* The NAND3 on A B C drives the NOR2 input A, whose PMOS sits next to VDD,
* so input C of that NAND3 starts the slowest path.
.subckt nand6_three_stage A B C D E F Y VDD VSS
XFIRST first A B C VDD VSS sg13g2_nand3_1
XSECOND second D E F VDD VSS sg13g2_nand3_1
XJOIN joined first second VDD VSS sg13g2_nor2_1
XOUT Y joined VDD VSS sg13g2_inv_1
.ends
