[point]
slew = 96.6e-12
load = 11.5e-15

[corners.typ_1p20V_27C]
kit = "libs.ref/sg13g2_stdcell/lib/nokit_typ_1p20V_25C.lib"
