height = 1
drive = 1
pins = ["A", "Y", "VDD", "VSS"]

[function]
Y = "A"
