height = 1
drive = 2
pins = ["A1", "A2", "B1", "B2", "C1", "C2", "D1", "D2", "X", "VDD", "VSS"]

[function]
X = "(A1 & A2) | (B1 & B2) | (C1 & C2) | (D1 & D2)"
