height = 1
drive = 1
pins = ["A", "B", "C", "D", "E", "F", "G", "H", "I", "Y", "VDD", "VSS"]

[function]
Y = "A & B & C & D & E & F & G & H & I"
