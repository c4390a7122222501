height = 1
drive = 1
pins = ["H", "G", "F", "E", "D", "C", "B", "A", "Y", "VDD", "VSS"]

[function]
Y = "A & B & C & D & E & F & G & H"
