height = 2
drive = 1
rails = ["VSS", "VDD"]
pins = ["A", "Y", "VDD", "VSS"]

[function]
Y = "A"
