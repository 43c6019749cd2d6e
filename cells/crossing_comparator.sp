* Crossing comparator

.subckt crossing_comparator vin vout vmax window nbias vss

* common-gate pair
xpref cg cg vout vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA/um, gm/ID 8.5 at L 0.5, pfet_g5v0d10v5 table
xpin detect cg vin vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 5 uA/um, gm/ID 6 at L 0.5, pfet_g5v0d10v5 table

* Tie cg to vout with a capacitor. Without it, the vin edge coupled through
* the gate of xpin moves cg with vin and delays both edges by 0.2 to 0.3 ns.
xccg cg vout sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF

* current sinks
xnref cg nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.5 uA, the only current drawn from vout
xnin detect nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 60 uA from vin, sets the slew of detect on turn-off

* The high level of detect is vin, which can sit 1.6 V below vmax. The first
* inverter is therefore ratioed for a low threshold, so that such a level still
* reads high.
xp1 detectb detect vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 157 uA/um at Vgs 5.0 and L 1, pfet_g5v0d10v5 table
xn1 detectb detect vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 440 uA/um at Vgs 4.0 and L 0.5, nfet_g5v0d10v5 table
xp2 window detectb vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-on edge, tplh 35 ps at 5 fF for Wp 2.5, delay_5v0 table
xn2 window detectb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turn-off edge, tphl 36 ps at 5 fF for Wn 2, delay_5v0 table

* estimated wire loads
cwcg cg vss 2f
cwdetect detect vss 2f
cwdetectb detectb vss 1f
cwwindow window vss 3f
cwvin vin vss 2f
cwvout vout vss 2f

.ends crossing_comparator
