* Oxide generator cells
.subckt middle a y supply ground store
xleaf a y supply ground leaf
xm1 y a store 0 sg13_hv_nmos w=1u l=1u m=2
.ends middle

.subckt leaf p q vp vn
xn q p vn vn sg13_hv_nmos w=1u l=0.45u
xp q p vp vp sg13_hv_pmos
+ w=2u l=0.4u ng=2
xg inner 0 q vn sg13_lv_nmos w=1u l=0.13u
r1 inner vn 10k
.ends leaf
