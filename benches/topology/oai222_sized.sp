* OAI222 in one stage, pin 1 of each pair next to Y in its PMOS stack and
* pair A next to Y in the NMOS stack
.subckt oai222_sized A1 A2 B1 B2 C1 C2 Y VDD VSS
XP0 Y A1 pa VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP1 pa A2 VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP2 Y B1 pb VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP3 pb B2 VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP4 Y C1 pc VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP5 pc C2 VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XN0 Y A1 n1 VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN1 Y A2 n1 VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN2 n1 B1 n2 VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN3 n1 B2 n2 VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN4 n2 C1 VSS VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN5 n2 C2 VSS VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
.ends
