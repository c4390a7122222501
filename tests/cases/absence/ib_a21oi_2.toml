height = 1
drive = 1
pins = ["K", "M", "N", "Y", "VDD", "VSS"]

[function]
Y = "!(N & M | K)"
