* One transistor of each rated class, terminals brought out as ports

.subckt lv_nmos_case d g s b
X1 d g s b sg13_lv_nmos w=1u l=0.13u ng=1
.ends

.subckt lv_pmos_case d g s b
X1 d g s b sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt hv_nmos_case d g s b
X1 d g s b sg13_hv_nmos w=1u l=0.6u ng=1
.ends

.subckt hv_pmos_case d g s b
X1 d g s b sg13_hv_pmos w=1u l=0.5u ng=1
.ends
