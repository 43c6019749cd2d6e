Crossing comparator window turn-off, vin falling through vout to window falling

.param vout_hold=3.9

* bias and reference
vvdd vdd 0 {vdd}
iref vdd nbias 10u
xbias nbias nbias 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=2 ad=1 as=1 pd=5 ps=5

* half-wave input behind 50 ohm
bsrc src 0 v=max(0, {vin_peak}*sin(2*pi*13.56e6*time))
rsrc src vin 50

* output held by a source through its lead
vvout vout_source 0 {vout_hold}
rvout vout_source vout 10

* vmax reservoir, as in the switch cell
xcmax vmax 0 sky130_fd_pr__cap_mim_m3_1 w=38 l=38

* device under test
xcmp vin vout vmax window nbias 0 crossing_comparator

* Load window with the NAND of the gate driver, its level-shifter input held
* high as during conduction, and the first stage of its chain
xpn1 offh vmax vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2 offh window vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnn1 offh window stack 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnn2 stack vmax 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn1 onh offh 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1 onh offh vmax vmax sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start vmax near the peak, where the bulk switches hold it
.ic v(vmax)={vin_peak}

.control
set num_threads=1
save v(vin) v(vout) v(window) v(vmax)
tran 10p 370n 0 20p

* time the window edges in the fifth cycle, once vmax has settled
let vin_over = v(vin) - v(vout)
let window_mid = v(window) - v(vmax) / 2
let t_rise = -1
let t_on = -1
let t_fall = -1
let t_off = -1
meas tran t_rise when vin_over=0 rise=1 td=294.98n
meas tran t_on when window_mid=0 rise=1 td=$&t_rise
meas tran t_fall when vin_over=0 fall=1 td=$&t_rise
meas tran t_off when window_mid=0 fall=1 td=$&t_fall
if t_rise < 0 or t_on < 0 or t_fall < 0 or t_off < 0
  echo "error: a window edge was not found"
  quit 1
end
let delay_ns = (t_off - t_fall) * 1e9
let delay_on_ns = (t_on - t_rise) * 1e9
echo "delay_ns = $&delay_ns"
echo "delay_on_ns = $&delay_on_ns"

* check the held vmax and the window level
meas tran vmax_v find v(vmax) at=$&t_fall
meas tran window_high_v max v(window) from=$&t_on to=$&t_fall
echo "vmax_v = $&vmax_v"
echo "window_high_v = $&window_high_v"
.endc
.end
