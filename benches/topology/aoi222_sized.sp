* AOI222 in one stage, pin 1 of each pair next to Y in its NMOS stack and
* pair C next to Y in the PMOS stack
.subckt aoi222_sized A1 A2 B1 B2 C1 C2 Y VDD VSS
XP0 p1 A1 VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP1 p1 A2 VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP2 p2 B1 p1 VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP3 p2 B2 p1 VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP4 Y C1 p2 VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP5 Y C2 p2 VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XN0 Y A1 na VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN1 na A2 VSS VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN2 Y B1 nb VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN3 nb B2 VSS VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN4 Y C1 nc VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN5 nc C2 VSS VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
.ends
