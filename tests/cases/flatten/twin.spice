* one name in two cases

.subckt TWIN a
XN a a 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.ends

.subckt twin a
XN a a 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
.ends
