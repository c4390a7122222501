height = 1
drive = 1
pins = ["A", "B", "C", "Y", "VDD", "VSS"]

[function]
Y = "A & B ^ C"
