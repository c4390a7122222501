* AO2222 from kit cells: two sg13g2_a22oi_1 and an sg13g2_nand2_2
* sg13g2_a22oi_1 has A1 and B2 next to Y in its NMOS stacks, so pin 1 of
* pair B goes to its B2, which keeps pin 1 of every pair next to the output.
.subckt ao2222_kit A1 A2 B1 B2 C1 C2 D1 D2 X VDD VSS
XFIRST ab A1 A2 B2 B1 VDD VSS sg13g2_a22oi_1
XSECOND cd C1 C2 D2 D1 VDD VSS sg13g2_a22oi_1
XJOIN X ab cd VDD VSS sg13g2_nand2_2
.ends
