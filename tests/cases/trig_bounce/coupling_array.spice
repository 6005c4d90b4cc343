* oltrig_stack_array replaced by its drain coupling alone
.subckt oltrig_stack_array pad gate_top gate_bottom gate_esd trig iovss
CDRAIN pad trig 1p
.ends
