* First part of a joined cell

.subckt first a b
X1 a inner b b sg13_hv_nmos w=1u l=0.6u ng=1
C1 inner 0 1f
.ends
