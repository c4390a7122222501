height = 1
drive = 1
metal2 = "yes"
pins = ["A", "Y", "VDD", "VSS"]

[function]
Y = "!A"
