pins = ["Y", "A", "VDD", "VSS"]

[function]
Y = "!A"
