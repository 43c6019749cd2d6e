* Headroom comparator

.subckt headroom_comparator sense vout vref cal demand loadp loadn nbias vdd vss

* Invert the calibration select
xcal_inv cal vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_1

* Pass the inputs through 5 V devices
* Only these devices see the sense pin, which sits at 5 V before the output is regulated.
* The reference side keeps its gate on vdd so that both sides match while cal is low.
xpass_sense sense cal_b sense_pass vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=2 as=2 pd=10 ps=10 $ switch, a few kOhm beside xfeed_r, drawn as two single fingers for the ABBA group
xpass_ref vref vdd ref_in vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=2 ad=2 as=2 pd=10 ps=10 $ copy of xpass_sense

* Feed vout forward to the pair
* The sense pad's capacitance makes sense follow a top-up of vout with the load's
* time constant (60 to 140 ns), so the pair sees each top-up late. xfeed_c passes a
* fast rise of vout straight to the pair, and xfeed_r hands the input back to sense
* over 50 ns. No current flows in xfeed_r, so it adds no offset.
xfeed_c vout sense_in sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, four times the pair gate, so 80 % of a step reaches it
xfeed_r sense_pass sense_in vss sky130_fd_pr__res_high_po w=0.35 l=39 $ 40 kOhm, 50 ns with xfeed_c and the pair gate, so that vout recovers within about 1 us after a gap

* Tie the inputs during calibration
xtie sense_in cal ref_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no DC current

* Tail bias
xbias0 pbias nbias bias1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.25 as=0.25 pd=2 ps=2 $ two in series for 1.25 uA, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table
xbias1 bias1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 nf=1 ad=0.25 as=0.25 pd=2 ps=2 $ copy of xbias0
xbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.25 uA/um, gm/ID 10 at L 1, pfet_01v8 table
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=8 ad=1.16 as=1.45 pd=10.32 ps=12.9 $ 10 uA, eight times the bias branch

* Input pair
* Mismatch in this kit falls much faster with width than with length, so the pair is wide at L 1.
xin_sense loadp sense_in tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 $ 2.4 mV pair sigma in own probe, gm/ID 15 at L 1, pfet_01v8_lvt table
xin_ref loadn ref_in tail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=4.64 pd=34.32 ps=34.32 $ copy of xin_sense, the two share the nine tail columns

* Diode loads
* The loads and both n mirrors run at 0.75 V, the most that the pair drains allow. The high
* current density keeps the output node small, and the low gm/ID keeps the mirror error small
* at the input.
xload_p loadp loadp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ 7.3 uA with the trim current, gm/ID 10.9 at L 1, nfet_01v8 table
xload_n loadn loadn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ copy of xload_p

* Push-pull output, high while sense is below the threshold
xout_n out loadn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ copy of xload_n, 1:1 for matching
xmirror_n fold loadp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.29 pd=4.58 ps=2.29 $ copy of xout_n
xmirror_p fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58 $ 4.9 mV pair sigma in own probe, gm/ID 10.8 at L 0.5, pfet_01v8 table
xout_p out fold vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xmirror_p, ABBA with it, the inner drain

* Clamp the output swing
* The followers stop the idle output short of the rails, so that less of the delay is spent
* slewing back to the inverter threshold. Both are off near the trip point.
xclamp_low vdd tail out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower from the 1 V tail node, least size
xclamp_high vss pbias out vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ follower from pbias, least size

* Square up the output
xfirst_n out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size, the output node has only a few uA to swing with
xfirst_p out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice xfirst_n, threshold near the middle of the output swing
xout_inv out_b vss vss vdd vdd demand sky130_fd_sc_hd__inv_1

* Hysteresis current
* Steer about 60 nA into the load on the sense side while demand is high.
* Both switches follow demand, because switching one of them from the output node early
* leaves the current on neither side and cuts the hysteresis.
xhyst hyst pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=7 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 7 is outside the table, sized for 2 to 4 mV of hysteresis in the comparator and calibration benches at every corner
xsteer_inv_n demand_b demand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xsteer_inv_p demand_b demand vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xhyst_p loadp demand_b hyst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size
xhyst_n loadn demand hyst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size

* Lead from vout into the output stage
* The diode nodes answer a fast input only after their own time constants, and the output
* node then slews from near a rail. A rise of vout lifts loadn and fold through these
* capacitors, and both pull out down at once, so a fast rise of vout reads as a rise of
* sense, as it does through xfeed_c. They carry no current at DC, so the threshold, the
* trim step and the hysteresis stay as they were.
xlead_n vout loadn sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, from ideal 40 to 80 fF on the earlier extracted netlist, 2.10 ns at slow_cold with 50 fF and 1.76 ns with 70 fF
xlead_p vout fold sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ copy of xlead_n

.ends headroom_comparator
