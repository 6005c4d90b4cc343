* oltrig_trigger_d6
* Every pnpMPA collector is the substrate, so it sits on iovss with N1's body.

.subckt oltrig_trigger_d6 anode trig iovdd iovss
XD1 iovss base1 anode pnpMPA a=1.4p p=5.4u
XD2 iovss base2 base1 pnpMPA a=1.4p p=5.4u
XD3 iovss base3 base2 pnpMPA a=1.4p p=5.4u
XD4 iovss base4 base3 pnpMPA a=1.4p p=5.4u
XD5 iovss base5 base4 pnpMPA a=1.4p p=5.4u
XD6 iovss cathode base5 pnpMPA a=1.4p p=5.4u
XP1 p1_drain gate cathode cathode sg13_hv_pmos w=10u l=0.5u ng=1
XSERIES trig half p1_drain p1_drain sg13_hv_pmos w=10u l=0.5u ng=1
XN1_1 trig gate iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
XN1_2 trig gate iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
XN1_3 trig gate iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
XN1_4 trig gate iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1
XRGATE iovdd gate iovss rppd w=0.5u l=20u
XDIVIDER_TOP half half iovdd iovdd sg13_hv_pmos w=0.5u l=12u ng=1
XDIVIDER_BOTTOM iovss iovss half half sg13_hv_pmos w=0.5u l=12u ng=1
.ends
