* Two thick-oxide transistors with their own gates, listed B then A

.subckt pair d ga gb s b
XB d gb s b sg13_hv_nmos w=1u l=0.6u ng=1
XA d ga s b sg13_hv_nmos w=1u l=0.6u ng=1
.ends
