* oltrig_receiver
* XPASS passes at most VDDIO - VTN to rx, and XKEEP lifts rx the rest of
* the way once rx_b is low, so that XRX_P and XDOWN_P turn fully off and
* XPASS, with its gate and source both at VDDIO, blocks a pad at 5.5 V.
* XFOLLOW pulls core_a up from rx_b, because XDOWN_P has only VDD as gate
* drive and would set the falling delay.

.subckt oltrig_receiver pad p2c vdd vss iovdd iovss
* PAD INPUT
XESD pad pad_r iovss rppd w=1u l=2u
XPASS pad_r iovdd rx iovss sg13_hv_nmos w=6u l=0.6u ng=1

* VDDIO INVERTER
XRX_P rx_b rx iovdd iovdd sg13_hv_pmos w=1u l=0.5u ng=1
XRX_N rx_b rx iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1
XKEEP rx rx_b iovdd iovdd sg13_hv_pmos w=0.6u l=0.5u ng=1

* LEVEL DOWN
XDOWN_P core_a rx vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
XDOWN_N core_a rx vss vss sg13_hv_nmos w=3u l=0.6u ng=1
XFOLLOW vdd rx_b core_a vss sg13_hv_nmos w=2u l=0.6u ng=1

* CORE BUFFER
XCORE_P p2c core_a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XCORE_N p2c core_a vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends
