* cells to flatten

.subckt inner a b
XN a b mid 0 sg13_hv_nmos w=1u l=0.6u ng=1
Cmid mid 0 1f
.ends

.subckt outer x y z
XFIRST x y inner
XSECOND y z inner
Rlink x gnd 1k
.ends
