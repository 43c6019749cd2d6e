* Rectifier switch

.subckt rect_switch vin vout gate vmax

* main switch
xmp vout gate vin vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ R_on 335 ohm at Vsg 3.5 V (own sweep), 171 uA/um at Vgs 3.5 and L 0.5, pfet_g5v0d10v5 table

* bulk switching pair
xbin vmax vout vin vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 1 mA at Vsg 1.5 V and Vsd 0.5 V (12.4 uA/um, own sweep), 18.4 uA/um saturated at Vgs 1.5 and L 0.5, pfet_g5v0d10v5 table
* Keep xbout at minimum width. A wide one empties vmax into vout after every
* window, which adds to the charge pumped from vin into vout.
xbout vmax vin vout vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, no table point

* vmax decoupling, bottom plate on vout
xcmax vmax vout sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.98 pF

* estimated wire loads
cwvin vin 0 5f
cwvout vout 0 5f
cwgate gate 0 3f
cwvmax vmax 0 4f

.ends rect_switch
