height = 2
drive = 1
rails = ["VSS", "VDD", "VSS"]
upper = ["MN1", "MP2"]
pins = ["A", "Y", "VDD", "VSS"]

[function]
Y = "A"
