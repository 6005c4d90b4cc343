[oltrig_trigger_d4]
diodes = 4
unit = { w = 2.0, l = 0.7 }
p1 = { w = 10.0,
