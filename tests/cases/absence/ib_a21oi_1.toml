height = 1
drive = 1
pins = ["N", "M", "K", "Y", "VDD", "VSS"]

[function]
Y = "!(K | M & N)"
