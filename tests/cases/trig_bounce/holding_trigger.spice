* oltrig_trigger_d6 replaced by N1 as a plain resistor
.subckt oltrig_trigger_d6 anode trig iovdd iovss
RHOLD trig iovss 1k
.ends
