* Offset trim DAC

.subckt offset_trim trim4 trim3 trim2 trim1 trim0 loadp loadn nbias vdd vss

* Unit reference
xref0 tref nbias ref1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ two in series for 1.2 uA, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table
xref1 ref1 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ copy of xref0
xref_diode tref tref vdd vdd sky130_fd_pr__pfet_01v8 w=12.18 l=8 nf=29 ad=1.827 as=1.827 pd=21.3 ps=21.3 $ 29 units for a 40 nA unit (4 mV steps), L 8 is outside the table, own sweep

* Complement the trim bits
xinv4 trim4 vss vss vdd vdd trim4_b sky130_fd_sc_hd__inv_1
xinv3 trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__inv_1
xinv2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__inv_1
xinv1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__inv_1
xinv0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__inv_1

* Current units
* Each unit is its own instance so that the bits mismatch as drawn units do.
xunit4_0 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_1 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_2 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_3 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_4 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_5 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_6 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_7 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_8 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_9 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_10 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_11 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_12 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_13 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_14 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit4_15 unit4 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA

xunit3_0 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit3_1 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit3_2 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit3_3 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit3_4 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit3_5 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit3_6 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit3_7 unit3 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA

xunit2_0 unit2 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit2_1 unit2 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit2_2 unit2 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit2_3 unit2 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA

xunit1_0 unit1 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA
xunit1_1 unit1 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA

xunit0_0 unit0 tref vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit, long for matching at 40 nA

* Steer each bit, to loadp while it is high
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

* Take the DAC's common current back out of the loads
* Each load receives 15.5 units on average. Sinking about that much again keeps the
* comparator's output stage from mirroring current that carries no signal.
xcomp_p0 loadp nbias comp_p1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ four in series for 0.6 uA, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table
xcomp_p1 comp_p1 nbias comp_p2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ copy of xcomp_p0
xcomp_p2 comp_p2 nbias comp_p3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ copy of xcomp_p0
xcomp_p3 comp_p3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ copy of xcomp_p0
xcomp_n0 loadn nbias comp_n1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ copy of xcomp_p0
xcomp_n1 comp_n1 nbias comp_n2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ copy of xcomp_p0
xcomp_n2 comp_n2 nbias comp_n3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ copy of xcomp_p0
xcomp_n3 comp_n3 nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.21 as=0.21 pd=1.84 ps=1.84 $ copy of xcomp_p0

* Estimated wire loads
cw_tref tref vss 3f $ estimated wire load
cw_unit4 unit4 vss 3f $ estimated wire load
cw_unit3 unit3 vss 2.5f $ estimated wire load
cw_unit2 unit2 vss 2f $ estimated wire load
cw_unit1 unit1 vss 1.5f $ estimated wire load
cw_unit0 unit0 vss 1f $ estimated wire load
cw_loadp loadp vss 3f $ estimated wire load
cw_loadn loadn vss 3f $ estimated wire load

.ends offset_trim
