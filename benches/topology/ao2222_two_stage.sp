* AO2222 as two AOI22 stages and a NAND2
* Pin 1 of each pair sits next to the AOI22 output in its NMOS stack, as in
* the kit composition. The AOI22 on A and B drives the NAND2 device next to X.
* The NAND2 NMOS are two stacks with inner nodes of their own, last_nmos wide
* each, so that the placer may put one stack in each half.
.subckt ao2222_two_stage A1 A2 B1 B2 C1 C2 D1 D2 X VDD VSS
XFIRST ab A1 A2 B1 B2 VDD VSS aoi22
XSECOND cd C1 C2 D1 D2 VDD VSS aoi22
XN0 X ab nx0 VSS sg13_lv_nmos w={last_nmos} l=0.13u ng={last_nmos_fingers}
XN1 nx0 cd VSS VSS sg13_lv_nmos w={last_nmos} l=0.13u ng={last_nmos_fingers}
XN2 X ab nx1 VSS sg13_lv_nmos w={last_nmos} l=0.13u ng={last_nmos_fingers}
XN3 nx1 cd VSS VSS sg13_lv_nmos w={last_nmos} l=0.13u ng={last_nmos_fingers}
XP0 X ab VDD VDD sg13_lv_pmos w={last_pmos} l=0.13u ng={last_pmos_fingers}
XP1 X cd VDD VDD sg13_lv_pmos w={last_pmos} l=0.13u ng={last_pmos_fingers}
.ends

.subckt aoi22 Y A1 A2 B1 B2 VDD VSS
XN0 Y A1 na VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XN1 na A2 VSS VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XN2 Y B1 nb VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XN3 nb B2 VSS VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XP0 p A1 VDD VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
XP1 p A2 VDD VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
XP2 Y B1 p VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
XP3 Y B2 p VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
.ends
