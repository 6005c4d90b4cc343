* oltrig_pad_inout_4ma
* The fingers' trigger strips and the guard ring round the array share the
* substrate, so trig meets iovss through the ptap1 XSUBSTRATE. The four
* ESD-only fingers hold their bottom gates at iovss.

.subckt oltrig_pad_inout_4ma pad c2p c2p_en p2c iovdd iovss vdd vss
XARRAY pad gate_top gate_bottom iovss trig iovss oltrig_stack_array
XSUBSTRATE trig iovss ptap1
XTRIGGER pad trig iovdd iovss oltrig_trigger_d6
XPULLUP pad drive pullup_gate well iovdd iovss oltrig_pullup
XTOP_BIAS pad gate_top boost restore well iovdd iovss oltrig_top_bias
XSENSE pad pad_high pad_low iovdd iovss oltrig_pad_sense
XPREDRIVER c2p c2p_en pad_high pad_low drive gate_bottom boost restore vdd vss iovdd iovss oltrig_predriver
XRECEIVER pad p2c vdd vss iovdd iovss oltrig_receiver
.ends
