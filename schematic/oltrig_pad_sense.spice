* oltrig_pad_sense
* follow is min(VDDIO, pad - VTN) and reference is VDDIO - VTN from a wider
* device at the same current, so pad_high rises once the pad is a few tens
* of millivolts above VDDIO. Only gates load the pad.
* pad_low is high while follow is below the inverter's threshold, that is
* while the pad is below about 2.5 V.

.subckt oltrig_pad_sense pad pad_high pad_low iovdd iovss
XBIAS_SOURCE nbias iovss iovdd iovdd sg13_hv_pmos w=0.5u l=40u ng=1
XBIAS nbias nbias iovss iovss sg13_hv_nmos w=1u l=2u ng=1

XFOLLOW iovdd pad follow iovss sg13_hv_nmos w=1u l=0.6u ng=1
XFOLLOW_SINK follow nbias iovss iovss sg13_hv_nmos w=5u l=2u ng=1
XREFERENCE iovdd iovdd reference iovss sg13_hv_nmos w=4u l=0.6u ng=1
XREFERENCE_SINK reference nbias iovss iovss sg13_hv_nmos w=5u l=2u ng=1

XPAIR_FOLLOW mirror follow tail iovss sg13_hv_nmos w=4u l=0.6u ng=1
XPAIR_REFERENCE compare reference tail iovss sg13_hv_nmos w=4u l=0.6u ng=1
XTAIL tail nbias iovss iovss sg13_hv_nmos w=2u l=2u ng=1
XMIRROR mirror mirror iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XMIRROR_OUT compare mirror iovdd iovdd sg13_hv_pmos w=2u l=0.5u ng=1
XHIGH_B compare high_b iovdd iovss oltrig_inverter_hv
XHIGH high_b pad_high iovdd iovss oltrig_inverter_hv

XLOW follow low iovdd iovss oltrig_inverter_hv
XLOW_B low low_b iovdd iovss oltrig_inverter_hv
XLOW_OUT low_b pad_low iovdd iovss oltrig_inverter_hv
.ends
