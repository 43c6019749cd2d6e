* Crossing comparator

.subckt crossing_comparator vin vout vmax window nbias vss

* common-gate pair
xpref cg cg vout vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3 $ 1.25 uA/um, gm/ID 11.7 at L 0.5, pfet_g5v0d10v5 table
xpin detect cg vin vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=12 nf=2 ad=3 as=6 pd=13 ps=26 $ 2.7 uA/um with the strong sink, gm/ID 8.5 at L 0.5, pfet_g5v0d10v5 table

* Tie cg to vout with a capacitor. Without it, the vin edge coupled through
* the gate of xpin moves cg with vin and delays both edges by 0.2 to 0.3 ns.
xccg cg vout sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF

* reference sink
* Run the reference at about half the density of xpin at the strong sink.
* xpin then carries less than the sinks while vin is still slightly above
* vout, so detect starts to fall before the crossing. With this reference a
* 30 uA sink turns the window off sooner than 40 uA did with 2.5 uA.
xnref cg nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=4 w=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ 1.25 uA, the main current drawn from vout

* Sink detect weakly until the input peak and strongly after it. Only the
* turn-off needs the strong sink, and it runs from vin for the whole time
* that it is on.
xnweak detect nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.5 ad=0.25 as=0.25 pd=2 ps=2 $ 2.5 uA, holds detect low between windows
xnstrong tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=6 nf=2 ad=1.5 as=3 pd=7 ps=14 $ 30 uA, sets the slew of detect on turn-off
xnarm detect arm tail vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 nf=2 ad=1 as=2 pd=5 ps=10 $ switch, 82 uA/um at Vgs 1.6 and L 0.5, nfet_g5v0d10v5 table

* peak latch
* xpeak sets arm once vin comes within about 0.12 V of vmax, which it does at
* every input peak because vmax is charged only from vin and vout. The latch
* holds until detectb clears it at the end of the window.
xpeak arm cref vin vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3 $ trips at 0.4 times the density of xcref, about 0.12 V below vmax
xnpeak arm nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=4 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 1 uA trip current
xparm armb arm vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum inverter
xnarmb armb arm vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ minimum inverter
xpkeep arm armb vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=4 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak keeper, beats xnpeak and loses to xnclear
xnclear arm detectb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3 $ clears arm while the window is closed

* The high level of detect is vin, which can sit 1.6 V below vmax. The first
* inverter is therefore ratioed for a low threshold, so that such a level still
* reads high.
xp1 detectb detect vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ weak, 157 uA/um at Vgs 5.0 and L 1, pfet_g5v0d10v5 table
xn1 detectb detect vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5 $ 440 uA/um at Vgs 4.0 and L 0.5, nfet_g5v0d10v5 table
xp2 window detectb vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.5 as=0.5 pd=3 ps=3 $ turn-on edge, tplh 35 ps at 5 fF for Wp 2.5, delay_5v0 table
xn2 window detectb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 ad=1 as=1 pd=5 ps=5 $ turn-off edge, tphl 36 ps at 5 fF for Wn 2, delay_5v0 table

* vmax reference
* cref has no capacitor to vmax, so that it stays a diode drop below vmax
* while vmax rises at power-up.
xcref cref cref vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 2.5 uA/um, gm/ID 8.5 at L 0.5, pfet_g5v0d10v5 table
xncref cref nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=4 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 1 uA

* vout-side bulk switch
* Each bulk switch takes its gate from a node one diode drop below vmax, so
* it conducts only toward vmax, and vmax holds the input peak. A vmax that fell
* back to vout after every window would pump about C(vmax) times Vtp into vout
* in each input cycle.
xbref bulk_gate bulk_gate vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=80 nf=8 ad=20 as=25 pd=84 ps=105 $ 0.5 uA, 6 nA/um near Vgs 0.87 at L 1, pfet_g5v0d10v5 table
xbs1 bulk_gate nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 0.5 uA, half the current of L 4 at the same Vgs, nfet_g5v0d10v5 table
xcbulk bulk_gate vmax sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
xbout vmax bulk_gate vout vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=10 nf=2 ad=2.5 as=5 pd=11 ps=22 $ an eighth of xbref, so 0.06 uA leaks into vout

* vin-side bulk switch
* xbin has its own diode-biased gate, the same as bulk_gate, so that the
* power-up pull-down below leaves xbout and the references alone.
xbin vmax bulk_in vin vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=80 nf=8 ad=20 as=25 pd=84 ps=105 $ recharges vmax at the peak, 1.75 uA/um at Vgs 1.25 and L 1, pfet_g5v0d10v5 table
xbrin bulk_in bulk_in vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=80 nf=8 ad=20 as=25 pd=84 ps=105 $ 0.5 uA, the same density as xbref, so xbin leaks 0.5 uA back into vin
xbsin bulk_in nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=8 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 0.5 uA

* Tie bulk_in to vmax with a capacitor. Without it, the vin edge coupled
* through xbin lifts bulk_in, and vmax does not recharge at the peak.
xcbin bulk_in vmax sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.52 pF, keeps the coupled vin step near 0.15 V

* power-up pull-down
* While vin is more than about 0.2 V above vmax (at power-up, or after a deep
* droop), the excess of the current of xcharge over xnthreshold is mirrored
* ten times onto bulk_in, up to 0.25 mA. vmax then follows vin through xbin
* and not through the p+ junctions of Mp. The sense node swings only a diode
* drop, so the pull-down lets go as soon as vmax has caught up.
xcharge sense cref vin vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ trips at four times the density of xcref, about 0.2 V above vmax
xnthreshold sense nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=0.84 ad=0.42 as=0.42 pd=2.68 ps=2.68 $ 4.2 uA trip current
xnsense sense sense vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=0.42 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ mirror input, takes the excess
xnmirror pull sense vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=4.2 nf=2 ad=1.05 as=2.1 pd=5.2 ps=10.4 $ ten times xnsense
xnlimit bulk_in nbias pull vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=50 nf=10 ad=12.5 as=15 pd=55 ps=66 $ limits the pull-down to 0.25 mA, 25 times the bias diode

.ends crossing_comparator
