* Thick-oxide transistors shorter than their rated length

.subckt hv_nmos_short d g s b
X1 d g s b sg13_hv_nmos w=1u l=0.45u ng=1
.ends

.subckt hv_nmos_half d g s b
X1 d g s b sg13_hv_nmos w=1u l=0.5u ng=1
.ends

.subckt hv_pmos_short d g s b
X1 d g s b sg13_hv_pmos w=1u l=0.45u ng=1
.ends
