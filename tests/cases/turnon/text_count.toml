[oltrig_trigger_d4]
diodes = "4"
unit = { w = 2.0, l = 0.7 }
p1 = { w = 10.0, l = 0.5 }
series = { w = 10.0, l = 0.5 }
n1 = { w = 2.0, l = 0.6 }
divider = { w = 0.5, l = 12.0 }
resistor = { w = 0.5, l = 20.0 }
