* A gate with no DC path, joined to the drain only through a capacitor

.subckt floating_gate d s b
X1 d g s b sg13_hv_nmos w=1u l=0.6u ng=1
C1 g d 1f
.ends
