pins = ["A", "B", "Y", "VDD", "VSS"]

[function]
Y = "A ^ B"
