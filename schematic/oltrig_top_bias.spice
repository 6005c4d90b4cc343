* oltrig_top_bias
* The top stack gate sits at VDDIO while the pad is low (XFLOOR). A rising
* pad lifts it through the top devices' own channel charge, and XCLAMP and
* XDECAP hold that lift to about VDDIO + |VTP|, which keeps the middle node
* of the stack between pad - 3.3 V and 3.3 V on a 1 ns edge to 5.5 V.
* XBLEED, about 10 MOhm with its gate at VDDIO / 2, brings a lifted top
* gate back to VDDIO over some 20 us, so that a pad held high for long
* leaves it at VDDIO and not at a level set by leakage.
* While restore is high, XRESTORE takes the top gate back to VDDIO. Its
* gate goes to VDDIO / 2 and not to iovss, so that it stays within its
* rating whatever the top gate's level.
* boost steps up by VDDIO during a turnaround from a pad above VDDIO, and
* XPUMP adds about a quarter of that step to the top gate.

.subckt oltrig_top_bias pad gate_top boost restore well iovdd iovss
XCLAMP gate_top iovdd iovdd gate_top sg13_hv_pmos w=60u l=0.5u ng=1
XBLEED gate_top half iovdd well sg13_hv_pmos w=0.5u l=100u ng=1
XHALF_TOP half half iovdd iovdd sg13_hv_pmos w=0.5u l=12u ng=1
XHALF_BOTTOM iovss iovss half half sg13_hv_pmos w=0.5u l=12u ng=1
XFLOOR gate_top pad iovdd well sg13_hv_pmos w=20u l=0.5u ng=1
XDECAP gate_top iovss cap_cmim w=25.8u l=25.8u
XPUMP gate_top boost cap_cmim w=21.1u l=21.1u
XRESTORE gate_top restore_gate iovdd well sg13_hv_pmos w=2u l=0.5u ng=1
XRESTORE_ON restore_gate restore half iovss sg13_hv_nmos w=1u l=0.6u ng=1
XRESTORE_OFF restore_gate restore iovdd iovdd sg13_hv_pmos w=1u l=0.5u ng=1
.ends
