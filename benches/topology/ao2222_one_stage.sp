* AO2222 as one AOI2222 stage and an output inverter
* Pin 1 of each pair sits next to the inner node in its NMOS stack. The PMOS
* pairs are in series with pair A next to VDD.
.subckt ao2222_one_stage A1 A2 B1 B2 C1 C2 D1 D2 X VDD VSS
XN0 y A1 na VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XN1 na A2 VSS VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XN2 y B1 nb VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XN3 nb B2 VSS VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XN4 y C1 nc VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XN5 nc C2 VSS VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XN6 y D1 nd VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XN7 nd D2 VSS VSS sg13_lv_nmos w={first_nmos} l=0.13u ng={first_nmos_fingers}
XP0 pa A1 VDD VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
XP1 pa A2 VDD VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
XP2 pb B1 pa VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
XP3 pb B2 pa VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
XP4 pc C1 pb VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
XP5 pc C2 pb VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
XP6 y D1 pc VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
XP7 y D2 pc VDD sg13_lv_pmos w={first_pmos} l=0.13u ng={first_pmos_fingers}
XN8 X y VSS VSS sg13_lv_nmos w={last_nmos} l=0.13u ng={last_nmos_fingers}
XP8 X y VDD VDD sg13_lv_pmos w={last_pmos} l=0.13u ng={last_pmos_fingers}
.ends
