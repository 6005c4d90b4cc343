* a subcircuit with no end

.subckt open a
XN a a 0 0 sg13_hv_nmos w=1u l=0.6u ng=1
