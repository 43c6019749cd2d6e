* Rectifier switch

.subckt rect_switch vin vout gate vmax vss

* main switch
xmp vout gate vin vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=20 nf=4 ad=3.1 as=4.65 pd=21.24 ps=31.86 $ R_on 335 ohm at Vsg 3.5 V (own sweep), 171 uA/um at Vgs 3.5 and L 0.5, pfet_g5v0d10v5 table

* vmax reservoir
* Return it to vss, not to vout. vmax is held near the input peak by the bulk
* switches in the crossing comparator, and a reservoir on vout would lift vmax
* with every rise of vout at start-up, past the input peak.
xcmax vmax vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9 pF, 0.12 V of droop for the 0.36 pC that a turn-off takes

.ends rect_switch
