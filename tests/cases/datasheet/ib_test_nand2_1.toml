height = 1
drive = 1
pins = ["A", "B", "Y", "VDD", "VSS"]

[function]
Y = "!(A & B)"
