* A part holding an element that is neither a kit device nor a parasitic

.subckt element a b
M1 a b a b nmos w=1u l=1u
.ends
