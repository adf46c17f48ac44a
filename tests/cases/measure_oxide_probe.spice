* Oxide fragment probe cells
.subckt probe_cell g1 g2 d1 s1
xa d1 g1 s1 0 sg13_hv_nmos w=1u l=1u
xb s1 g1 d1 d1 sg13_hv_pmos w=2u l=1u
xin g2 d1 probe_inner
.ends probe_cell

.subckt probe_inner gate drain
rtop drain half 1k
rbottom half 0 1k
xc half gate 0 0 sg13_lv_nmos w=1u l=0.13u
.ends probe_inner
