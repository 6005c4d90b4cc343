* oltrig_logic_hv
* Gates of the pad's VDDIO domain, every device thick oxide at a rated length.
* The two-input gates pass one input through a transmission gate instead of
* stacking devices in series, so no inner node is ever left floating. A
* floating stack node is lifted above VDDIO or taken below iovss by the
* charge of its devices' channels as they turn off, which at VDDIO 3.3 V
* puts its neighbours past their rating.

.subckt oltrig_inverter_hv a y iovdd iovss
XP y a iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XN y a iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1
.ends

* The transmission gate turns off one inverter delay after the device that
* then holds y has turned on, so the channel charge it gives up goes into a
* driven node and cannot kick y past a rail.

* y = a and b
.subckt oltrig_and2_hv a b y iovdd iovss
XA_B a a_b iovdd iovss oltrig_inverter_hv
XA_LATE a_b a_late iovdd iovss oltrig_inverter_hv
XPASS_N y a_late b iovss sg13_hv_nmos w=1u l=0.6u ng=1
XPASS_P y a_b b iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XLOW y a_b iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1
.ends

* y = a or b
.subckt oltrig_or2_hv a b y iovdd iovss
XA_B a a_b iovdd iovss oltrig_inverter_hv
XA_LATE a_b a_late iovdd iovss oltrig_inverter_hv
XPASS_N y a_b b iovss sg13_hv_nmos w=1u l=0.6u ng=1
XPASS_P y a_late b iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XHIGH y a_b iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
.ends
