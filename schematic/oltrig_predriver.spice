* oltrig_predriver
* drive is the pull-up's drive (low turns it on). gate_bottom drives the
* driven finger's bottom gates: VDDIO, a mirrored level for about 120 uA,
* or iovss. boost steps the top gate up through the top-gate bias, and
* restore asks it to bring the top gate back to VDDIO after boost falls.
* A pad seen above VDDIO sets hold, and only a pad below about 2.5 V clears
* it. While hold is set, a driver enabled low or high first pumps the top
* gate, then after about 40 ns sinks the mirrored current until the pad is
* low, and only then turns the stack fully on or the pull-up on.

.subckt oltrig_predriver c2p c2p_en pad_high pad_low drive gate_bottom boost restore vdd vss iovdd iovss
* LEVEL SHIFTERS
XDETECT vdd vdd_low iovdd iovss oltrig_vdd_detect
XDATA c2p data vdd_low vdd vss iovdd iovss oltrig_level_up
XENABLE c2p_en enable vdd_low vdd vss iovdd iovss oltrig_level_up

* HOLD LATCH
XHOLD_OR pad_low hold_b hold_or iovdd iovss oltrig_or2_hv
XHOLD hold_or hold iovdd iovss oltrig_inverter_hv
XHOLD_B_OR pad_high hold hold_b_or iovdd iovss oltrig_or2_hv
XHOLD_B hold_b_or hold_b iovdd iovss oltrig_inverter_hv

* REQUESTS
XUP_DATA data hold_b up_data iovdd iovss oltrig_and2_hv
XLOW_WANTED up_data low_wanted iovdd iovss oltrig_inverter_hv
XDOWN enable low_wanted down iovdd iovss oltrig_and2_hv
XUP enable up_data up iovdd iovss oltrig_and2_hv
XCAREFUL down hold careful iovdd iovss oltrig_and2_hv
XFULL down hold_b full iovdd iovss oltrig_and2_hv

* BREAK BEFORE MAKE
XDRIVE_HIGH_B drive drive_high_b iovdd iovss oltrig_inverter_hv
XDRIVE_HIGH drive_high_b drive_high iovdd iovss oltrig_inverter_hv
XBOTTOM_LOW gate_bottom bottom_low iovdd iovss oltrig_inverter_hv
XFULL_GO drive_high full full_go iovdd iovss oltrig_and2_hv
XFULL_GO_B full_go full_go_b iovdd iovss oltrig_inverter_hv
XUP_GO bottom_low up up_go iovdd iovss oltrig_and2_hv

* CAREFUL DELAY
* An RC of about 60 ns holds the limited pull-down back until the pump has
* lifted the top gate. A resistor and not a starved device charges the
* capacitor, so the node cannot be coupled past either rail.
XDELAY_B careful careful_b iovdd iovss oltrig_inverter_hv
XDELAY_R careful_b delayed_b iovss rhigh w=0.5u l=80u
XDELAY_CAP iovss delayed_b iovss iovss sg13_hv_nmos w=10u l=10u ng=1
XDELAYED_B delayed_b delayed iovdd iovss oltrig_inverter_hv
XLIMIT_READY delayed careful limit_ready iovdd iovss oltrig_and2_hv
XLIMIT_GO drive_high limit_ready limit_go iovdd iovss oltrig_and2_hv
XLIMIT_GO_B limit_go limit_go_b iovdd iovss oltrig_inverter_hv

* PULL-UP DRIVE
XDRIVE_P drive up_go iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=1
XDRIVE_N drive up_go iovss iovss sg13_hv_nmos w=4u l=0.6u ng=1

* BOTTOM GATE DRIVE
* In the limited mode XLIMIT_SOURCE feeds the diode XLIMIT_DIODE, 2/0.6 um
* against the driven finger's 48/0.6 um, so the stack sinks 24 times its
* current.
XBOTTOM_ON full_go limit_go bottom_on iovdd iovss oltrig_or2_hv
XBOTTOM_OFF bottom_on bottom_off iovdd iovss oltrig_inverter_hv
XFULL_P gate_bottom full_go_b iovdd iovdd sg13_hv_pmos w=10u l=0.5u ng=1
XOFF_N gate_bottom bottom_off iovss iovss sg13_hv_nmos w=5u l=0.6u ng=1
XLIMIT_SOURCE limit_source iovss iovdd iovdd sg13_hv_pmos w=0.5u l=10u ng=1
XLIMIT_SWITCH gate_bottom limit_go_b limit_source iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XLIMIT_DIODE gate_bottom gate_bottom limit_tail iovss sg13_hv_nmos w=2u l=0.6u ng=1
XLIMIT_TAIL limit_tail limit_go iovss iovss sg13_hv_nmos w=2u l=0.6u ng=1

* BOOST
* Once raised, boost stays up until hold clears, even if the driver is
* disabled or VDD falls first. Taken down with the pad still high, it would
* pull the top gate below VDDIO, where XFLOOR cannot restore it.
* boost rises through a weak pMOS over about 20 ns so that XCLAMP of the
* top-gate bias can follow, and falls at the strength of a plain inverter.
XBOOST_KEEP hold boost_on boost_keep iovdd iovss oltrig_and2_hv
XBOOST_ON careful boost_keep boost_on iovdd iovss oltrig_or2_hv
XBOOST_B boost_on boost_b iovdd iovss oltrig_inverter_hv
XBOOST_P boost boost_b iovdd iovdd sg13_hv_pmos w=0.5u l=2u ng=1
XBOOST_N boost boost_b iovss iovss sg13_hv_nmos w=10u l=0.6u ng=1

* TOP GATE RESTORE
* When boost falls with hold, the pump takes the top gate below VDDIO while
* the pad is still near 2.5 V, and a pull-up that then brings the pad to
* VDDIO turns XFLOOR off before it has restored the gate. restore asks the
* top-gate bias to return the gate to VDDIO for about 200 ns after boost
* falls. It is not held longer, because it would also take away the lift
* that a slowly rising pad gives the top gate.
XBOOST_LATE_R boost_on boost_late_rc iovss rhigh w=0.5u l=240u
XBOOST_LATE_CAP iovss boost_late_rc iovss iovss sg13_hv_nmos w=10u l=10u ng=1
XBOOST_LATE_B boost_late_rc boost_late_b iovdd iovss oltrig_inverter_hv
XBOOST_LATE boost_late_b boost_late iovdd iovss oltrig_inverter_hv
XBOOST_OFF boost_on boost_off iovdd iovss oltrig_inverter_hv
XRESTORE boost_late boost_off restore iovdd iovss oltrig_and2_hv
.ends
