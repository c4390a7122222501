# Every table of the fixtures spans slews 0.05 to 0.15 ns and loads 0.005 to 0.015 pF,
# so a figure at this point is the mean of the four table values.
[point]
slew = 100e-12
load = 10e-15

[corners.typ_1p20V_27C]
kit = "kit_typ_1p20V_25C.lib"

[corners.slow_1p08V_125C]
kit = "kit_slow_1p08V_125C.lib"

[nearest]
ib_test_nand2_1 = "sg13g2_nand2_1"
