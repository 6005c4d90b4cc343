* A subcircuit cut off before its end

.subckt truncated d g s b
X1 d g s b sg13_hv_nmos w=1u l=0.6u ng=1
