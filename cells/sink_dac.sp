* Stimulation sink DAC

.subckt sink_dac sense iref nbias code4 code3 code2 code1 code0 on vdd vss

* Keep the reference diode
Rlink iref nbias sky130_fd_pr__res_generic_m1 w=0.14 l=20
Xdiode nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias convention, 5 uA/um, gm/ID 4.1 at L 2, nfet_g5v0d10v5 table

* Filter nbias for the copy
Xfilter nbias copy_gate vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 51 kOhm, 92 ns with the hold capacitor against ripple from the other mirrors
Xhold copy_gate vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF

* Copy the reference current
Xcopy0 pbias copy_gate copy1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.958 l=2 nf=1 ad=0.5678 as=0.5678 pd=4.496 ps=4.496 $ eight L 2 units in series carry 1.05 uA at the diode's Vgs, 31 um2 for 0.6 % spread
Xcopy1 copy1 copy_gate copy2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.958 l=2 nf=1 ad=0.5678 as=0.5678 pd=4.496 ps=4.496 $ copy of Xcopy0
Xcopy2 copy2 copy_gate copy3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.958 l=2 nf=1 ad=0.5678 as=0.5678 pd=4.496 ps=4.496 $ copy of Xcopy0
Xcopy3 copy3 copy_gate copy4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.958 l=2 nf=1 ad=0.5678 as=0.5678 pd=4.496 ps=4.496 $ copy of Xcopy0
Xcopy4 copy4 copy_gate copy5 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.958 l=2 nf=1 ad=0.5678 as=0.5678 pd=4.496 ps=4.496 $ copy of Xcopy0
Xcopy5 copy5 copy_gate copy6 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.958 l=2 nf=1 ad=0.5678 as=0.5678 pd=4.496 ps=4.496 $ copy of Xcopy0
Xcopy6 copy6 copy_gate copy7 vss sky130_fd_pr__nfet_g5v0d10v5 w=1.958 l=2 nf=1 ad=0.5678 as=0.5678 pd=4.496 ps=4.496 $ copy of Xcopy0
Xcopy7 copy7 copy_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.958 l=2 nf=1 ad=0.5678 as=0.5678 pd=4.496 ps=4.496 $ copy of Xcopy0

* Mirror it into the reference resistor
Xsource_diode_top diode_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ LVT so that the copy keeps 0.5 V at 1.62 V, gm/ID 4.2 at L 2, pfet_01v8_lvt table
Xsource_diode pbias pbias diode_mid vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ 224 um2 per side for 0.4 % ratio spread
Xsource_reference_top reference_mid pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ copy of Xsource_diode_top
Xsource_reference reference pbias reference_mid vdd sky130_fd_pr__pfet_01v8_lvt w=5.6 l=20 nf=1 ad=1.624 as=1.624 pd=11.78 ps=11.78 $ copy of Xsource_diode
Xreference reference vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=9 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one segment unit at a gate of vdd, 95 kOhm, puts reference near 0.1 V
Xref_mos vdd reference vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ 5 pF gate capacitor, holds reference when the tail moves at turn-on

* Sink through the segments in triode
* The units match Xreference, so each segment draws its share of the reference current
* wherever the foot is held at the reference voltage.
Xbase foot enable_base vss vss sky130_fd_pr__nfet_01v8 w=12.02 l=9 nf=28 ad=1.743 as=1.867 pd=20.14 ps=21.58 $ 28 units of 0.429 um for 28.6 units, 30 uA
Xbit4 foot enable4 vss vss sky130_fd_pr__nfet_01v8 w=13.44 l=9 nf=32 ad=1.949 as=2.071 pd=22.72 ps=24.14 $ 32 units, 33.5 uA
Xbit3 foot enable3 vss vss sky130_fd_pr__nfet_01v8 w=6.72 l=9 nf=16 ad=0.9744 as=1.096 pd=11.36 ps=12.78 $ 16 units
Xbit2 foot enable2 vss vss sky130_fd_pr__nfet_01v8 w=3.36 l=9 nf=8 ad=0.4872 as=0.609 pd=5.68 ps=7.1 $ 8 units
Xbit1 foot enable1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=9 nf=4 ad=0.2436 as=0.3654 pd=2.84 ps=4.26 $ 4 units
Xbit0 foot enable0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=9 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ 2 units, 2.1 uA
Xfoot_hold foot vss sky130_fd_pr__cap_mim_m3_1 w=24 l=24 $ 1.15 pF, absorbs the channel charge of the segments at each switching edge

* Hold the foot at the reference
Xpass sense enable_pass mid vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ thick oxide takes sense up to 5.5 V, W 20 keeps compliance at slow and 85 C (0.53 %, 5.7 % at W 10)
Xcascode mid cascode_gate foot vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 1.6 uA/um at full scale, gm/ID about 17 at L 0.5, nfet_01v8 table

* Bias the amplifier
Xabias0 abias copy_gate abias1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sixteen minimum units in series, 0.13 uA, spread does not matter here
Xabias1 abias1 copy_gate abias2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias2 abias2 copy_gate abias3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias3 abias3 copy_gate abias4 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias4 abias4 copy_gate abias5 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias5 abias5 copy_gate abias6 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias6 abias6 copy_gate abias7 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias7 abias7 copy_gate abias8 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias8 abias8 copy_gate abias9 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias9 abias9 copy_gate abias10 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias10 abias10 copy_gate abias11 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias11 abias11 copy_gate abias12 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias12 abias12 copy_gate abias13 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias13 abias13 copy_gate abias14 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias14 abias14 copy_gate abias15 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias15 abias15 copy_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of Xabias0
Xabias_diode abias abias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, so that the tail needs little headroom at 1.62 V
Xtail tail abias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ five copies of Xabias_diode, 0.65 uA

* Amplify the foot error
Xpair_reference mirror reference tail tail sky130_fd_pr__pfet_01v8 w=16 l=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 256 um2, 0.5 mV spread, body on the tail for headroom at 1.62 V
Xpair_feedback cascode_gate foot tail tail sky130_fd_pr__pfet_01v8 w=16 l=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ copy of Xpair_reference
Xload_mirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, so that the mirror pole stays clear of the loop, and sets most of the offset spread
Xload_output cascode_gate mirror vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=10 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ copy of Xload_mirror
Xcg cascode_gate vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF dominant pole, 0.63 to 0.88 MHz loop with 62 to 64 degrees

* Hold the cascode gate through the gap
* While on is low, the foot joins a replica fed from vdd, which keeps the loop closed at
* about the full-scale density, so the cascode gate is ready when the pass device turns on.
Xreplica_supply replica_drain on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum switch for about 1 uA
Xreplica_pass replica_drain cascode_gate replica_mid vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low threshold keeps the replica drain low, closer to the main path than vdd
Xreplica_cascode replica_mid cascode_gate replica_foot vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ trimmed at tt so the gate rests where code 31 needs it, 30 mV high at slow_cold, 12 mV low at fast_hot
Xreplica replica_foot vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ thick oxide, because the foot dips 0.1 V below ground at turn-off
Xreplica_hold replica_foot vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 70 fF
Xmerge foot off replica_foot vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ thick oxide for the same reason as Xreplica

* Decode the enables
* The pass device turns off one buffer after the segments, so their channel charge
* leaves through the loop instead of pulling the foot further below ground.
Xgate_base on vss vss vdd vdd enable_base sky130_fd_sc_hd__buf_1
Xgate_off on vss vss vdd vdd off sky130_fd_sc_hd__inv_1
Xgate_pass enable_base vss vss vdd vdd enable_pass sky130_fd_sc_hd__buf_1
Xgate4 code4 on vss vss vdd vdd enable4 sky130_fd_sc_hd__and2_1
Xgate3 code3 on vss vss vdd vdd enable3 sky130_fd_sc_hd__and2_1
Xgate2 code2 on vss vss vdd vdd enable2 sky130_fd_sc_hd__and2_1
Xgate1 code1 on vss vss vdd vdd enable1 sky130_fd_sc_hd__and2_1
Xgate0 code0 on vss vss vdd vdd enable0 sky130_fd_sc_hd__and2_1

* Add estimated wire loads
Cwire_sense sense vss 3f
Cwire_iref iref vss 2f
Cwire_nbias nbias vss 3f
Cwire_copy_gate copy_gate vss 2f
Cwire_foot foot vss 5f
Cwire_reference reference vss 2f
Cwire_cascode_gate cascode_gate vss 3f
Cwire_mid mid vss 2f
Cwire_on on vss 3f

.ends sink_dac
