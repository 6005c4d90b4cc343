* bad instances and elements

.subckt leaf a b
XN a b 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
.ends

.subckt short_instance a
XLEAF a leaf
.ends

.subckt parameters a b
XLEAF a b leaf w=2u
.ends

.subckt source a
Vbias a 0 1
.ends

.subckt behavioural a
Bbias a 0 v=1
.ends
