* A part whose inner net would take the name of a port once prefixed

.subckt clash a b
X1 a side b b sg13_hv_nmos w=1u l=0.6u ng=1
.ends
