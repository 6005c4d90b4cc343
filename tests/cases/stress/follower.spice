* A source follower whose source is a port that the cell sets itself

.subckt follower d g s b
X1 d g s b sg13_hv_nmos w=1u l=0.6u ng=1
R1 s b 1meg
.ends
