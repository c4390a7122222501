height = 3
drive = 1
rails = ["VSS", "VDD", "VSS"]
pins = ["A", "Y", "VDD", "VSS"]

[function]
Y = "A"
