* Stimulation sink DAC

.subckt sink_dac sense iref nbias code4 code3 code2 code1 code0 on vdd vss

* reference diode
Rlink iref nbias sky130_fd_pr__res_generic_m1 w=0.14 l=20
Xdiode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias convention, 5 uA/um, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table

* Filter the mirror gate from nbias, so that the gate charge taken when the
* segments switch on comes from the hold capacitor and not from the shared bias.
Xfilter nbias mirror_gate vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kOhm, 92 ns with the hold capacitor
Xhold mirror_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, 33 mV kick at full-scale turn-on

* Mirror segments, one instance each so that every segment takes its own mismatch.
* L matches the diode so that the ratio tracks over corners; widths are trimmed
* in simulation for the narrow-width shift of the small segments.
Xbase sense mirror_gate source_base vss sky130_fd_pr__nfet_g5v0d10v5 w=6.06 l=2 nf=2 ad=0.8787 as=1.7574 pd=6.64 ps=13.28 $ 30 uA, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table
Xbit4 sense mirror_gate source4 vss sky130_fd_pr__nfet_g5v0d10v5 w=6.85 l=2 nf=2 ad=0.9932 as=1.9865 pd=7.43 ps=14.86 $ 33.5 uA, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table
Xbit3 sense mirror_gate source3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.42 l=2 nf=2 ad=0.4959 as=0.9918 pd=4.0 ps=8.0 $ 16.8 uA, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table
Xbit2 sense mirror_gate source2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.71 l=2 nf=1 ad=0.4959 as=0.4959 pd=4.0 ps=4.0 $ 8.4 uA, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table
Xbit1 sense mirror_gate source1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.884 l=2 nf=1 ad=0.2564 as=0.2564 pd=2.348 ps=2.348 $ 4.2 uA, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table
Xbit0 sense mirror_gate source0 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2.1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.1 uA at minimum width, so L is stretched by 5 %

* source switches
Xswitch_base source_base enable_base vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 3 mV drop at 30 uA, gm/ID 1.0 at L 0.15, nfet_01v8 table
Xswitch4 source4 enable4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 3 mV drop at 33.5 uA, gm/ID 1.0 at L 0.15, nfet_01v8 table
Xswitch3 source3 enable3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ half of bit 4
Xswitch2 source2 enable2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of bit 3
Xswitch1 source1 enable1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of bit 2
Xswitch0 source0 enable0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half of bit 1

* switch enables
Xgate_base on vss vss vdd vdd enable_base sky130_fd_sc_hd__buf_1
Xgate4 code4 on vss vss vdd vdd enable4 sky130_fd_sc_hd__and2_1
Xgate3 code3 on vss vss vdd vdd enable3 sky130_fd_sc_hd__and2_1
Xgate2 code2 on vss vss vdd vdd enable2 sky130_fd_sc_hd__and2_1
Xgate1 code1 on vss vss vdd vdd enable1 sky130_fd_sc_hd__and2_1
Xgate0 code0 on vss vss vdd vdd enable0 sky130_fd_sc_hd__and2_1

* estimated wire loads
Cwire_sense sense vss 3f
Cwire_iref iref vss 2f
Cwire_nbias nbias vss 3f
Cwire_gate mirror_gate vss 3f
Cwire_base source_base vss 1f
Cwire_source4 source4 vss 1f
Cwire_source3 source3 vss 1f
Cwire_source2 source2 vss 1f
Cwire_source1 source1 vss 1f
Cwire_source0 source0 vss 1f
Cwire_enable_base enable_base vss 1f
Cwire_enable4 enable4 vss 1f
Cwire_enable3 enable3 vss 1f
Cwire_enable2 enable2 vss 1f
Cwire_enable1 enable1 vss 1f
Cwire_enable0 enable0 vss 1f
Cwire_on on vss 3f

.ends sink_dac
