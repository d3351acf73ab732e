Comparator decisions at 1 mV
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.param vic=0.9
.include build/clockgen.spice
.include build/comparator.spice

* Supplies
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* Clock, first rising edge at 100 ns
Vclk clk_src 0 PULSE(0 {vdd} 100n 1n 1n 249n 500n)
Rclk clk_src clk 1k

* Differential input +1m -1m +0.4 -1m -0.4 +1m -1m +1m, stepped in phase 2
Vinp inp_src 0 PWL(0 {vic+0.0005} 450n {vic+0.0005} 451n {vic-0.0005} 950n {vic-0.0005} 951n {vic+0.2} 1450n {vic+0.2} 1451n {vic-0.0005} 1950n {vic-0.0005} 1951n {vic-0.2} 2450n {vic-0.2} 2451n {vic+0.0005} 2950n {vic+0.0005} 2951n {vic-0.0005} 3450n {vic-0.0005} 3451n {vic+0.0005})
Vinn inn_src 0 PWL(0 {vic-0.0005} 450n {vic-0.0005} 451n {vic+0.0005} 950n {vic+0.0005} 951n {vic-0.2} 1450n {vic-0.2} 1451n {vic+0.0005} 1950n {vic+0.0005} 1951n {vic+0.2} 2450n {vic+0.2} 2451n {vic-0.0005} 2950n {vic-0.0005} 2951n {vic+0.0005} 3450n {vic+0.0005} 3451n {vic-0.0005})
Rinp inp_src inp 1k
Rinn inn_src inn 1k

* Integrator output capacitance
XCIP inp 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1
XCIN inn 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1

X1 vdd 0 clk 0 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe rst_i rstb clockgen
X2 vddc 0 inp inn strobe bs comparator

* Clock generator loads
XC1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XC2 ph1b 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XC3 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XC4 ph2b 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XC5 ph1d 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC6 ph1db 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC7 ph2d 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC8 ph2db 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1

* Bit input of the DAC and the pin
XCB bs 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1

.save v(clk) v(strobe) v(bs) v(inp) v(inn) v(inp_src) v(inn_src) i(Vddc)
.options method=gear reltol=1e-4
.tran 0.1n 4100n

* Decision of each cycle, read just before the next clock edge
.meas tran b1 find v(bs) at=595n
.meas tran b2 find v(bs) at=1095n
.meas tran b3 find v(bs) at=1595n
.meas tran b4 find v(bs) at=2095n
.meas tran b5 find v(bs) at=2595n
.meas tran b6 find v(bs) at=3095n
.meas tran b7 find v(bs) at=3595n
.meas tran b8 find v(bs) at=4095n

* Clock to output where the bit changes
.meas tran t2 trig v(clk) val={vdd/2} rise=2 targ v(bs) val={vdd/2} cross=1 td=600n
.meas tran t3 trig v(clk) val={vdd/2} rise=3 targ v(bs) val={vdd/2} cross=1 td=1100n
.meas tran t4 trig v(clk) val={vdd/2} rise=4 targ v(bs) val={vdd/2} cross=1 td=1600n
.meas tran t6 trig v(clk) val={vdd/2} rise=6 targ v(bs) val={vdd/2} cross=1 td=2600n
.meas tran t7 trig v(clk) val={vdd/2} rise=7 targ v(bs) val={vdd/2} cross=1 td=3100n
.meas tran t8 trig v(clk) val={vdd/2} rise=8 targ v(bs) val={vdd/2} cross=1 td=3600n

* Kickback on one input away from the input steps, and supply current
.meas tran kp2 max par('abs(v(inp)-v(inp_src))') from=600n to=900n
.meas tran kp4 max par('abs(v(inp)-v(inp_src))') from=1600n to=1900n
.meas tran kp6 max par('abs(v(inp)-v(inp_src))') from=2600n to=2900n
.meas tran kp8 max par('abs(v(inp)-v(inp_src))') from=3600n to=3900n
.meas tran iavg avg i(Vddc) from=100n to=4100n

* Figures
* min() and max() pass a failed measure on as 1, so each figure also adds its parts
* times zero and fails with any of them.
.meas tran errors param='(b1<vdd/2)+(b2>vdd/2)+(b3<vdd/2)+(b4>vdd/2)+(b5>vdd/2)+(b6<vdd/2)+(b7>vdd/2)+(b8<vdd/2)'
.meas tran delay_ns param='1e9*max(max(max(t2,t3),max(t4,t6)),max(t7,t8))+0*(t2+t3+t4+t6+t7+t8)'
.meas tran mindelay_ns param='1e9*min(min(min(t2,t3),min(t4,t6)),min(t7,t8))+0*(t2+t3+t4+t6+t7+t8)'
.meas tran kick_mv param='1e3*max(max(kp2,kp4),max(kp6,kp8))+0*(kp2+kp4+kp6+kp8)'
.meas tran supply_ua param='-1e6*iavg'

.end
