* oltrig_pullup as it was before the sense node: XPASS_P alone takes the
* drive to the gate, so a released gate stops at VDDIO - VTN near VDDIO.
* Every pMOS sits in the one floating well. The pass nMOS sits in the
* substrate inside the iovss guard ring, so its body is iovss.

.subckt oltrig_pullup pad drive gate well iovdd iovss
XPULLUP1 pad gate iovdd well sg13_hv_pmos w=10u l=0.5u ng=1
XPULLUP2 pad gate iovdd well sg13_hv_pmos w=10u l=0.5u ng=1
XPULLUP3 pad gate iovdd well sg13_hv_pmos w=10u l=0.5u ng=1
XPULLUP4 pad gate iovdd well sg13_hv_pmos w=10u l=0.5u ng=1
XPULLUP5 pad gate iovdd well sg13_hv_pmos w=10u l=0.5u ng=1
XPULLUP6 pad gate iovdd well sg13_hv_pmos w=10u l=0.5u ng=1
XPULLUP7 pad gate iovdd well sg13_hv_pmos w=10u l=0.5u ng=1
XPULLUP8 pad gate iovdd well sg13_hv_pmos w=10u l=0.5u ng=1
XWELL_SUPPLY well pad iovdd well sg13_hv_pmos w=2u l=0.5u ng=1
XWELL_PAD well iovdd pad well sg13_hv_pmos w=2u l=0.5u ng=1
XTRACK gate iovdd pad well sg13_hv_pmos w=4u l=0.5u ng=1
XPASS_P gate pad drive well sg13_hv_pmos w=4u l=0.5u ng=1
XPASS_N gate iovdd drive iovss sg13_hv_nmos w=4u l=0.6u ng=1
.ends
