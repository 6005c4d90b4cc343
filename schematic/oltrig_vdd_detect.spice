* oltrig_vdd_detect
* XLOAD is a resistor, not a pMOS, so that sense follows iovdd while VDDIO
* ramps through the region below a pMOS threshold, which keeps vdd_low
* asserted over the whole ramp with VDD at 0. XSENSE is sized so that at
* VDD 0.6 V (ff, 125 C) it sinks less than XLOAD passes and at VDD 1.08 V
* (ss, -40 C) more.

.subckt oltrig_vdd_detect vdd vdd_low iovdd iovss
* SENSE AND LOAD
XSENSE sense vdd iovss iovss sg13_hv_nmos w=0.5u l=2u ng=1
XLOAD iovdd sense iovss rhigh w=0.5u l=600u

* BUFFER
XINV1_P sense_b sense iovdd iovdd sg13_hv_pmos w=0.5u l=1u ng=1
XINV1_N sense_b sense iovss iovss sg13_hv_nmos w=2u l=0.6u ng=1
XINV2_P vdd_low sense_b iovdd iovdd sg13_hv_pmos w=4u l=0.5u ng=1
XINV2_N vdd_low sense_b iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1

* HYSTERESIS
* XHYST adds to the load once sense is high, so a VDD that falls slowly
* through the trip point switches vdd_low once and not back and forth.
XHYST sense sense_b iovdd iovdd sg13_hv_pmos w=0.5u l=20u ng=1
.ends
