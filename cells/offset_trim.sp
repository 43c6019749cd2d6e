* Offset trim DAC

.subckt offset_trim trim4 trim3 trim2 trim1 trim0 loadp loadn nbias vdd vss

* Unit reference
xref0 tref nbias ref1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ four in series, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table
xref1 ref1 nbias ref2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ copy of xref0
xref2 ref2 nbias ref3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ copy of xref0
xref3 ref3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ copy of xref0
xref_diode tref tref vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=4 nf=4 ad=0.812 as=0.812 pd=7.92 ps=7.92 $ 0.1 uA units for 3.3 mV steps, L 4 is outside the table, set from the measured step, drawn as four fingers in the unit array

* Complement the trim bits
xinv4 trim4 vss vss vdd vdd trim4_b sky130_fd_sc_hd__inv_1
xinv3 trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__inv_1
xinv2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__inv_1
xinv1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__inv_1
xinv0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__inv_1

* Current units
* Each unit is its own instance so that the bits mismatch as drawn units do.
xunit4_0 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_1 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_2 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_3 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_4 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_5 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_6 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_7 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_8 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_9 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_10 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_11 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_12 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_13 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_14 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit4_15 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA

xunit3_0 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit3_1 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit3_2 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit3_3 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit3_4 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit3_5 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit3_6 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit3_7 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA

xunit2_0 unit2 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit2_1 unit2 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit2_2 unit2 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit2_3 unit2 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA

xunit1_0 unit1 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA
xunit1_1 unit1 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA

xunit0_0 unit0 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ unit, long for matching at 0.1 uA

* Steer each bit, to loadp while it is high
* The common 15.5 units stay in the loads on purpose. They keep the losing load from
* collapsing on a large input, which would otherwise cost delay on the next crossing.
xsteer4_p loadp trim4_b unit4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size
xsteer4_n loadn trim4 unit4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size
xsteer3_p loadp trim3_b unit3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size
xsteer3_n loadn trim3 unit3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size
xsteer2_p loadp trim2_b unit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size
xsteer2_n loadn trim2 unit2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size
xsteer1_p loadp trim1_b unit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size
xsteer1_n loadn trim1 unit1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size
xsteer0_p loadp trim0_b unit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size
xsteer0_n loadn trim0 unit0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, least size

.ends offset_trim
