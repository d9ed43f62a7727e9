* a cell of known area for the model bench's estimate
.subckt area_cell a b vss
xm1 a b vss vss sg13_lv_nmos w=1u l=0.5u ng=2 ad=0.2p as=0.3p pd=1u ps=1u ; gate and junctions
xr1 a n vss rppd w=1u l=5u m=2
xc1 n vss cap_cmim w=10u
+ l=10u
cw a vss 5f
xsub a b vss other
.ends area_cell
xm2 a b 0 0 sg13_lv_nmos w=100u l=100u
