height = 1
drive = 1
pins = ["S", "R", "Y", "Q", "P", "VDD", "VSS"]

[function]
Y = "!(P & Q & R & S)"
