* Second part, with an inner net of the same name as the first part's

.subckt second c d
X1 c d inner d sg13_hv_pmos w=1u l=0.5u ng=1
R1 inner gnd 1k
.ends
