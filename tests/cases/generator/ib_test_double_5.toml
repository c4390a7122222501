height = 2
drive = 4
rails = ["VSS", "VDD", "VSS"]
pins = ["A", "Y", "VDD", "VSS"]

[function]
Y = "A"
