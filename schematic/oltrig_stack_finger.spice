* oltrig_stack_finger
* The trigger strip is the finger's only substrate contact, so every body is on trig.
* Junctions as drawn: drain 1.88 x 24 um, source 0.76 x 24 um, and the 0.5 um
* middle N+ split between its two devices.

.subckt oltrig_stack_finger pad gate_top gate_bottom trig iovss
XTOP_LEFT pad gate_top middle_left trig sg13_hv_nmos w=24u l=0.6u ng=1 ad=45.12p pd=51.76u as=6p ps=24.5u
XBOTTOM_LEFT middle_left gate_bottom iovss trig sg13_hv_nmos w=24u l=0.6u ng=1 ad=6p pd=24.5u as=18.24p ps=49.52u
XTOP_RIGHT pad gate_top middle_right trig sg13_hv_nmos w=24u l=0.6u ng=1 ad=45.12p pd=51.76u as=6p ps=24.5u
XBOTTOM_RIGHT middle_right gate_bottom iovss trig sg13_hv_nmos w=24u l=0.6u ng=1 ad=6p pd=24.5u as=18.24p ps=49.52u
.ends
