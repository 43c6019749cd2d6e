* Rectifier gate driver

.subckt gate_driver active demand window gate vin vmax nbias vdd vss

* combine enable and demand
* Put demand on the top input (A). On the bottom input, with active low, each
* fall of demand during calibration left the stack node floating at -0.2 V,
* 2.2 V below the output.
xnand demand active vss vss vdd vdd offb sky130_fd_sc_hd__nand2_2 $ drives xnl and xnb, offb in 0.12 ns at slow_cold against 0.17 ns with the nand2_1 (schematic)
xinv offb vss vss vdd vdd on sky130_fd_sc_hd__inv_1

* level shifter to vmax
* The shifter sets the steady state and the turn-on only, so its inputs are
* kept small to leave offb fast.
xna lsa on vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=2 ad=0.31 as=0.62 pd=2.62 ps=5.24 $ 164 uA at Vgs 1.6 (82 uA/um at L 0.5, nfet_g5v0d10v5 table), 2.5 times xpa
xnb lsb offb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=2 nf=2 ad=0.31 as=0.62 pd=2.62 ps=5.24 $ same point as xna
xpa lsa lsb vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.1302 as=0.1302 pd=1.46 ps=1.46 $ 66 uA at Vsg 5.0 (157 uA/um at L 1, pfet_g5v0d10v5 table)
xpb lsb lsa vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=1 w=0.42 ad=0.1302 as=0.1302 pd=1.46 ps=1.46 $ same point as xpa

* The latch has no input while vdd is absent. xph then pulls lsa to vmax and
* xnh clears lsb, so that the switch stays off. With vdd present, xph draws
* 0.5 to 2.5 uA from vmax through xna, and only while on is high.
xph lsa vdd vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=20 w=0.42 ad=0.1302 as=0.1302 pd=1.46 ps=1.46 $ long and weak, loses to xna at Vgs 1.6
xnh lsb lsa vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=0.42 ad=0.1302 as=0.1302 pd=1.46 ps=1.46 $ minimum width, only holds lsb low

* gate with window
xpn1 offh lsb vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.31 as=0.62 pd=2.31 ps=4.62 $ fast turn-off edge, tplh 29 ps at 5 fF for Wp 5, delay_5v0 table
xpn2 offh window vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.31 as=0.62 pd=2.31 ps=4.62 $ same as xpn1
* Keep window on top of the stack. With lsb on top, the channel of its device
* followed offh up at the end of each window and lifted lsb 0.9 V above vmax.
xnn1 offh window stack vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.93 as=0.465 pd=6.62 ps=3.31 $ series pair for turn-on, tphl 36 ps at 5 fF for Wn 2, delay_5v0 table
xnn2 stack lsb vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.465 as=0.93 pd=3.31 ps=6.62 $ same as xnn1

* tapered output chain
xn1 onh offh vss vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.24 as=1.24 pd=8.62 ps=8.62 $ turn-off edge into xp2, tphl 47 ps at 20 fF for Wn 4, delay_5v0 table
xp1 onh offh vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=1 ad=0.31 as=0.31 pd=2.62 ps=2.62 $ turn-on edge, 300 uA at Vsg 5 (pfet_g5v0d10v5 table), a sixth of what xnf sinks at tt while both conduct

* Direct turn-off
* offb pulls onh down through a thin-oxide device under a cascode whose gate is
* on vdd, so the turn-off edge passes neither the shifter nor the window NAND.
* The cascode keeps mid below vdd less one threshold. xp1 still conducts until
* offh rises, so the pair wins by width.
xnf onh vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=24 nf=6 ad=3.72 as=4.96 pd=25.86 ps=34.48 $ static gate, 82 uA/um at Vgs 1.6 (nfet_g5v0d10v5 table), about 2 mA at tt
xnl mid offb vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ 360 uA/um at Vgs 1.6 (nfet_01v8 table), 2.2 mA, so that xnf sets the current

xp2 gate onh vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=12 nf=4 ad=1.86 as=2.79 pd=13.24 ps=19.86 $ drives the Mp gate (about 40 fF) to vmax, tplh 62 ps at 50 fF for Wp 10, delay_5v0 table

* Current limit
* The turn-on edge pulls the gate down with a fixed current through xreplica, a
* copy of the switch from vin, so the gate settles one replica Vsg below vin and
* the switch carries at most its width ratio times that current, about 5 mA.
* The sink current is drawn from vin for as long as the switch conducts and
* never reaches vout, so the replica is at the minimum width.
xn2 gate onh pull vss sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1.5 ad=0.465 as=0.465 pd=3.62 ps=3.62 $ switch in series with the limit sink, 440 uA/um at Vgs 4.0, nfet_g5v0d10v5 table
xlimit pull limit_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=18 nf=2 ad=2.79 as=5.58 pd=18.62 ps=37.24 $ 9 times the 10 uA bias diode of W 2, 90 uA
xreplica gate gate vin vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=0.42 ad=0.1302 as=0.1302 pd=1.46 ps=1.46 $ a 48th of the switch, 4.6 to 6.0 mA at vout 1.25 V (power_path, drawn, slow_cold to fast_hot)

* Filter the limit gate from nbias, so that the edges on pull do not kick the
* shared bias through the 0.2 pF of xlimit's gate.
xfilter nbias limit_gate vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kOhm, 10 ns with the gate of xlimit

.ends gate_driver
