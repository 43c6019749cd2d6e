* Output capacitor

.subckt output_cap top bottom

* 55 units of 30 x 30 um at 1.82 pF, 100 pF at nominal
Xarray top bottom sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=55

* estimated wire loads
Cwire_top top bottom 5f

.ends output_cap
