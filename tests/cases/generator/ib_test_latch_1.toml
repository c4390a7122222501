height = 1
drive = 1
metal2 = true
pins = ["D", "CLK", "Q", "VDD", "VSS"]

[function]
Q = "D while CLK is high, held while CLK is low"
