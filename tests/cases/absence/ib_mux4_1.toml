height = 1
drive = 1
pins = ["P0", "P1", "P2", "P3", "K", "L", "Z", "VDD", "VSS"]

[function]
Z = "(P0 & !L & !K) | (P1 & !L & K) | (P2 & L & !K) | (P3 & L & K)"
