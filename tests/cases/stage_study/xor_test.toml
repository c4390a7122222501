height = 1
drive = 1
pins = ["A", "B", "X", "VDD", "VSS"]

[function]
X = "A & !B | !A & B"
