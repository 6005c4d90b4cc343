* oltrig_stack_array
* Five fingers, 240 um of stacked channel width. The driven finger's bottom
* gates are on gate_bottom, the other four fingers' on gate_esd.

.subckt oltrig_stack_array pad gate_top gate_bottom gate_esd trig iovss
XDRIVEN pad gate_top gate_bottom trig iovss oltrig_stack_finger
XESD1 pad gate_top gate_esd trig iovss oltrig_stack_finger
XESD2 pad gate_top gate_esd trig iovss oltrig_stack_finger
XESD3 pad gate_top gate_esd trig iovss oltrig_stack_finger
XESD4 pad gate_top gate_esd trig iovss oltrig_stack_finger
.ends
