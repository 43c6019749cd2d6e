* Channel bench set-up

* cold start: pgood 10 ns after a clock edge, en and stim 9 us later
* the deck sets the sink code

.param tpgood=0.51u ten={tpgood + 9u}
.param tgap=1 gap=1u
.param vdd_off=0 tdip=1 dip=1u

* supplies: vdd for the channel, vbench for the bench drivers
vvdd vdd 0 pwl(0 {vdd * (1 - vdd_off)} 2u {vdd * (1 - vdd_off)} 2.01u {vdd})
vbench vbench 0 {vdd}

* half-wave rectified input behind 50 ohm
bsource vsource 0 v = max(0, {vin_peak} * sin(2 * pi * 13.56e6 * time))
rsource vsource vin 50
vinmeter vin vin_pin 0

* reference current and voltage
iiref vbench iref_pin 10u
vvref vref_source 0 0.35
rvref vref_source vref 1k

* clock 2 MHz with rising edges on every 0.5 us
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 249n 500n)
rclock clock_source clock 1k
vpgood pgood_source 0 pwl(0 0 {tpgood} 0 {tpgood + 1n} {vdd} {tdip} {vdd} {tdip + 1n} 0
+ {tdip + dip} 0 {tdip + dip + 1n} {vdd})
rpgood pgood_source pgood 1k

* enable, and stim with an optional gap
ven en_source 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd})
ren en_source en_drive 1k
xben en_drive 0 0 vbench vbench en sky130_fd_sc_hd__buf_1
vstim stim_source 0 pwl(0 0 {ten} 0 {ten + 1n} {vdd} {tgap} {vdd} {tgap + 1n} 0
+ {tgap + gap} 0 {tgap + gap + 1n} {vdd})
rstim stim_source stim_drive 1k
xbstim stim_drive 0 0 vbench vbench stim sky130_fd_sc_hd__buf_1

* sink code nearest to iload
.param bit4={floor(code / 16)} bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)} bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit0={code - 2 * floor(code / 2)}
vcode4 code4_source 0 {vdd * bit4}
vcode3 code3_source 0 {vdd * bit3}
vcode2 code2_source 0 {vdd * bit2}
vcode1 code1_source 0 {vdd * bit1}
vcode0 code0_source 0 {vdd * bit0}
rcode4 code4_source code4 1k
rcode3 code3_source code3 1k
rcode2 code2_source code2 1k
rcode1 code1_source code1 1k
rcode0 code0_source code0 1k

* calibration logic
xlogic clock pgood demand trim4 trim3 trim2 trim1 trim0 cal done vbench 0 logic_harness

* programmed sink current, for the load-current figures
.param iprog={30u + code * 65u / 31}
.csparam iprog={iprog}

* pads outside the IP: bond pad, ESD devices and electrode lead
.param cpad_sense=2p cpad_vout=2p
cpadsense sense 0 {cpad_sense}
cpadvout vout 0 {cpad_vout}

* channel
xchannel vin_pin vout sense vref iref_pin vdd 0 en stim code4 code3 code2 code1 code0
+ trim4 trim3 trim2 trim1 trim0 cal done demand pegtrim_channel
.ic v(vout)=0
