* Headroom comparator

.subckt headroom_comparator sense vref cal demand loadp loadn nbias vdd vss

* Invert the calibration select
xcal_inv cal vss vss vdd vdd cal_b sky130_fd_sc_hd__inv_1

* Pass the inputs through 5 V devices
* Only these devices see the sense pin, which sits at 5 V before the output is regulated.
* The reference side keeps its gate on vdd so that both sides match while cal is low.
xpass_sense sense cal_b sense_in vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ switch, wide enough that its RC with the pair gate stays in the ps range
xpass_ref vref vdd ref_in vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=1.5 as=1.5 pd=7 ps=7 $ copy of xpass_sense

* Tie the inputs during calibration
xtie sense_in cal ref_in vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, no DC current

* Tail bias
xbias pbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ 2.3 uA, least width on the nbias mirror, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table
xbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ 1.2 uA/um, gm/ID 10.9 at L 1, pfet_01v8 table
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=1 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ 3.5 uA, about 0.45 V left across it at 1.62 V and -20 C

* Input pair
* The pair is kept in moderate inversion so that its sources sit near 1 V. The diode loads
* then keep 0.3 V across the pair, where a wider pair would leave it in triode.
xin_sense loadp sense_in tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ W*L 3 um2 for the offset, gm/ID 11.9 at L 1, pfet_01v8_lvt table
xin_ref loadn ref_in tail vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16 $ copy of xin_sense

* Diode loads
xload_p loadp loadp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small gate area for speed, gm/ID 15.7 at L 0.25, nfet_01v8 table
xload_n loadn loadn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of xload_p

* Push-pull output, high while sense is below the threshold
xout_n out loadn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=3 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ 3 times the load current
xmirror_n fold loadp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.25 nf=3 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ copy of xout_n
xmirror_p fold fold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 7 uA/um, gm/ID 7.0 at L 0.25, pfet_01v8 table
xout_p out fold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xmirror_p

* Square up the output
* A minimum inverter goes first because the output node has only a few uA to swing with.
xfirst_n out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xfirst_p out_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xout_inv out_b vss vss vdd vdd demand sky130_fd_sc_hd__inv_1

* Hysteresis current
* Steer 29 nA into the load on the sense side while demand is high (about 2.6 mV in total).
* Both switches follow demand, because switching one of them from the output node early
* leaves the current on neither side and cuts the hysteresis to about 0.5 mV.
xhyst0 hyst1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ two in series for 29 nA from the 2.3 uA bias, L 12 is outside the table, own sweep
xhyst1 hyst pbias hyst1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of xhyst0
xsteer_inv_n demand_b demand vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xsteer_inv_p demand_b demand vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ least size
xhyst_p loadp demand_b hyst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size
xhyst_n loadn demand hyst vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size

* Estimated wire loads
cw_sense sense vss 3f $ estimated wire load
cw_vref vref vss 3f $ estimated wire load
cw_sense_in sense_in vss 2f $ estimated wire load
cw_ref_in ref_in vss 2f $ estimated wire load
cw_tail tail vss 2f $ estimated wire load
cw_loadp loadp vss 3f $ estimated wire load
cw_loadn loadn vss 3f $ estimated wire load
cw_fold fold vss 1f $ estimated wire load
cw_out out vss 1f $ estimated wire load
cw_out_b out_b vss 1f $ estimated wire load
cw_demand demand vss 3f $ estimated wire load
cw_demand_b demand_b vss 1f $ estimated wire load
cw_pbias pbias vss 2f $ estimated wire load
cw_hyst hyst vss 1f $ estimated wire load
cw_cal_b cal_b vss 1f $ estimated wire load

.ends headroom_comparator
