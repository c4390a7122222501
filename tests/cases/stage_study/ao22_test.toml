height = 1
drive = 1
pins = ["A1", "A2", "B1", "B2", "X", "VDD", "VSS"]

[function]
X = "A1 & A2 | B1 & B2"
