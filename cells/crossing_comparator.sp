* Crossing comparator

.subckt crossing_comparator vin vout vmax window nbias vss

* common-gate pair
xpref cg cg vout vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.5 uA/um, gm/ID 8.5 at L 0.5, pfet_g5v0d10v5 table
xpin detect cg vin vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 5 uA/um, gm/ID 6 at L 0.5, pfet_g5v0d10v5 table

* Tie cg to vout with a capacitor. Without it, the vin edge coupled through
* the gate of xpin moves cg with vin and delays both edges by 0.2 to 0.3 ns.
xccg cg vout sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF

* current sinks
xnref cg nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.5 uA, the main current drawn from vout
xnin detect nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ 60 uA from vin, sets the slew of detect on turn-off

* The high level of detect is vin, which can sit 1.6 V below vmax. The first
* inverter is therefore ratioed for a low threshold, so that such a level still
* reads high.
xp1 detectb detect vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 157 uA/um at Vgs 5.0 and L 1, pfet_g5v0d10v5 table
xn1 detectb detect vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 440 uA/um at Vgs 4.0 and L 0.5, nfet_g5v0d10v5 table
xp2 window detectb vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turn-on edge, tplh 35 ps at 5 fF for Wp 2.5, delay_5v0 table
xn2 window detectb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turn-off edge, tphl 36 ps at 5 fF for Wn 2, delay_5v0 table

* bulk switches with a held vmax
* Both bulk switches take their gate from bulk_gate, one diode drop of xbref
* below vmax, so each conducts only toward vmax. vmax then holds the input
* peak. A vmax that fell back to vout after every window would pump about
* C(vmax) times Vtp into vout in each input cycle.
xbref bulk_gate bulk_gate vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 2.1 uA, 26 nA/um near Vgs 0.94 at L 1, pfet_g5v0d10v5 table
xbin vmax bulk_gate vin vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=80 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ recharges vmax at the peak, 1.75 uA/um at Vgs 1.25 and L 1, pfet_g5v0d10v5 table
xbout vmax bulk_gate vout vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ an eighth of xbref, so 0.26 uA leaks into vout

* Tie bulk_gate to vmax with a capacitor. Without it, the vin edge coupled
* through xbin lifts bulk_gate, and vmax does not recharge at the peak.
xcbulk bulk_gate vmax sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF, keeps the coupled vin step near 0.15 V

* Bias xbref with 2.1 uA, well above what the diode needs. Only this sink pulls
* bulk_gate down after the vin edge has lifted it, and at 0.5 uA a cold start
* with vout at 0 V took over 15 cycles to bring vmax within 0.4 V of vin.
xbs1 bulk_gate nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width at L 2, 2.1 uA from the 10 uA bias diode

* estimated wire loads
cwcg cg vss 2f
cwdetect detect vss 2f
cwdetectb detectb vss 1f
cwwindow window vss 3f
cwvin vin vss 2f
cwvout vout vss 2f
cwbulk bulk_gate vss 2f

.ends crossing_comparator
