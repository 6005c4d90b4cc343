* Subcircuits that the stress checker must refuse

.subckt three_nodes d g s b
X1 d g s sg13_hv_nmos w=1u l=0.6u ng=1
.ends

.subckt no_length d g s b
X1 d g s b sg13_hv_nmos w=1u ng=1
.ends

.subckt garbled_length d g s b
X1 d g s b sg13_hv_nmos w=1u l=six ng=1
.ends

.subckt primitive_mos d g s b
M1 d g s b nmos w=1u l=0.6u
.ends

.subckt varicap d g s b
X1 d g s b sg13_hv_nmos w=1u l=0.6u ng=1
X2 d g b sg13_hv_svaricap w=9.74u l=0.8u Nx=1
.ends

.subckt empty d g s b
.ends

.subckt passive_only a b
R1 a b 1k
C1 a b 1f
.ends
