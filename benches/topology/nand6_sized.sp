* NAND6 in one stage, A next to Y in the NMOS stack
.subckt nand6_sized A B C D E F Y VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP1 Y B VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP2 Y C VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP3 Y D VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP4 Y E VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XP5 Y F VDD VDD sg13_lv_pmos w={pmos} l=0.13u ng={pmos_fingers}
XN0 Y A n1 VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN1 n1 B n2 VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN2 n2 C n3 VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN3 n3 D n4 VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN4 n4 E n5 VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
XN5 n5 F VSS VSS sg13_lv_nmos w={nmos} l=0.13u ng={nmos_fingers}
.ends
