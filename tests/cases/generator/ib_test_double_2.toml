height = 3
drive = 1
rails = ["VSS", "VDD", "VSS"]
upper = ["MN1", "MP1"]
pins = ["A", "Y", "VDD", "VSS"]

[function]
Y = "A"
