* oltrig_level_up
* The cross-coupled pMOS are weak so that the input nMOS win at VDD 1.08 V,
* and each latch node has an assist pair that pulls it up only until its
* own delayed copy has followed (drive_2 for high_b, echo_2 for high). The
* hold nMOS keep the low latch node at iovss.
* While vdd_low is asserted XHIGH_EN cuts the input path to high_b and
* XRESET holds the latch low. Without XHIGH_EN, a VDD between 0.6 V and the
* detector's trip point holds both latch nodes low and the assist loop
* oscillates. XHIGH_EN sits below XHIGH_N, where its channel stays near
* iovss and does not couple the edges of high_b into vdd_ok, and
* XHIGH_N_HOLD keeps high_n from being pulled below iovss when vdd_ok
* falls. XCLAMP holds out low while VDDIO ramps before the latch
* has a defined state.

.subckt oltrig_level_up in out vdd_low vdd vss iovdd iovss
* INPUT BUFFER
XIN_P in_b in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XIN_N in_b in vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XBUF_P in_buf in_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XBUF_N in_buf in_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* LATCH
XHIGH_N high_b in_buf high_n iovss sg13_hv_nmos w=8u l=0.6u ng=4
XHIGH_EN high_n vdd_ok iovss iovss sg13_hv_nmos w=8u l=0.6u ng=4
XHIGH_N_HOLD high_n vdd_low iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1
XLOW_N high in_b iovss iovss sg13_hv_nmos w=8u l=0.6u ng=4
XHIGH_P high high_b iovdd iovdd sg13_hv_pmos w=0.3u l=0.5u ng=1
XLOW_P high_b high iovdd iovdd sg13_hv_pmos w=0.3u l=0.5u ng=1
XHIGH_HOLD high high_b iovss iovss sg13_hv_nmos w=2u l=0.6u ng=1
XLOW_HOLD high_b high iovss iovss sg13_hv_nmos w=2u l=0.6u ng=1
XRESET high vdd_low iovss iovss sg13_hv_nmos w=2u l=0.6u ng=1

* ENABLE
XOK_P vdd_ok vdd_low iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XOK_N vdd_ok vdd_low iovss iovss sg13_hv_nmos w=1u l=0.6u ng=1

* ASSIST
XASSIST_B1 assist_b drive_2 iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XASSIST_B2 high_b high assist_b iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XASSIST1 assist echo_2 iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XASSIST2 high high_b assist iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XECHO1_P echo_1 high iovdd iovdd sg13_hv_pmos w=0.6u l=0.5u ng=1
XECHO1_N echo_1 high iovss iovss sg13_hv_nmos w=0.3u l=0.6u ng=1
XECHO2_P echo_2 echo_1 iovdd iovdd sg13_hv_pmos w=0.6u l=0.5u ng=1
XECHO2_N echo_2 echo_1 iovss iovss sg13_hv_nmos w=0.3u l=0.6u ng=1

* OUTPUT
XDRV1_P drive_1 high_b iovdd iovdd sg13_hv_pmos w=1.5u l=0.5u ng=1
XDRV1_N drive_1 high_b iovss iovss sg13_hv_nmos w=1.5u l=0.6u ng=1
XDRV2_P drive_2 drive_1 iovdd iovdd sg13_hv_pmos w=8u l=0.5u ng=2
XDRV2_N drive_2 drive_1 iovss iovss sg13_hv_nmos w=2.5u l=0.6u ng=1
XOUT_P out drive_2 iovdd iovdd sg13_hv_pmos w=16u l=0.5u ng=4
XOUT_N out drive_2 iovss iovss sg13_hv_nmos w=8u l=0.6u ng=2
XCLAMP out vdd_low iovss iovss sg13_hv_nmos w=2u l=0.6u ng=1
.ends
