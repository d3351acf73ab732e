Clock generator phases and gaps
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include build/clockgen.spice

* Supplies and inputs
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 100n 1n 1n 249n 500n)
Rclk clk_src clk 1k
Vrst rst_src 0 PULSE(0 {vdd} 700n 1n 1n 499n 2u)
Rrst rst_src rst 1k

X1 vdd 0 clk rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe rst_i rstb clockgen

* Switch-gate loads
XC1 ph1 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XC2 ph1b 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XC3 ph2 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XC4 ph2b 0 sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5 MF=1 m=1
XC5 ph1d 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC6 ph1db 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC7 ph2d 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC8 ph2db 0 sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC9 rst_i 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1
XC10 rstb 0 sky130_fd_pr__cap_mim_m3_1 W=3.7 L=3.7 MF=1 m=1

* Comparator clock input, an estimate of its gates
XC11 strobe 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

.save i(Vdd) v(clk) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) v(strobe) v(rst_i) v(rstb)
.tran 0.1n 2100n

* Gaps from a delayed phase falling to the other early phase rising
.meas tran ga1 trig v(ph1d) val={vdd/2} fall=1 targ v(ph2) val={vdd/2} rise=1
.meas tran ga2 trig v(ph1d) val={vdd/2} fall=2 targ v(ph2) val={vdd/2} rise=2
.meas tran ga3 trig v(ph1d) val={vdd/2} fall=3 targ v(ph2) val={vdd/2} rise=3
.meas tran gb1 trig v(ph2d) val={vdd/2} fall=2 targ v(ph1) val={vdd/2} rise=2
.meas tran gb2 trig v(ph2d) val={vdd/2} fall=3 targ v(ph1) val={vdd/2} rise=3
.meas tran gb3 trig v(ph2d) val={vdd/2} fall=4 targ v(ph1) val={vdd/2} rise=4

* Delayed phases behind early phases, both edges
.meas tran d1r trig v(ph1) val={vdd/2} rise=2 targ v(ph1d) val={vdd/2} rise=2
.meas tran d1f trig v(ph1) val={vdd/2} fall=2 targ v(ph1d) val={vdd/2} fall=2
.meas tran d2r trig v(ph2) val={vdd/2} rise=2 targ v(ph2d) val={vdd/2} rise=2
.meas tran d2f trig v(ph2) val={vdd/2} fall=2 targ v(ph2d) val={vdd/2} fall=2
.meas tran d1r3 trig v(ph1) val={vdd/2} rise=3 targ v(ph1d) val={vdd/2} rise=3
.meas tran d1f3 trig v(ph1) val={vdd/2} fall=3 targ v(ph1d) val={vdd/2} fall=3
.meas tran d2r3 trig v(ph2) val={vdd/2} rise=3 targ v(ph2d) val={vdd/2} rise=3
.meas tran d2f3 trig v(ph2) val={vdd/2} fall=3 targ v(ph2d) val={vdd/2} fall=3

* Phase 2 width
.meas tran w1 trig v(ph2) val={vdd/2} rise=1 targ v(ph2) val={vdd/2} fall=2
.meas tran w2 trig v(ph2) val={vdd/2} rise=2 targ v(ph2) val={vdd/2} fall=3
.meas tran w3 trig v(ph2) val={vdd/2} rise=3 targ v(ph2) val={vdd/2} fall=4

* Strobe behind the clock
.meas tran s1 trig v(clk) val={vdd/2} rise=2 targ v(strobe) val={vdd/2} rise=2
.meas tran s2 trig v(clk) val={vdd/2} rise=3 targ v(strobe) val={vdd/2} rise=3
.meas tran s3 trig v(clk) val={vdd/2} rise=4 targ v(strobe) val={vdd/2} rise=4

* Complement skew
.meas tran k1r trig v(ph1) val={vdd/2} rise=2 targ v(ph1b) val={vdd/2} fall=2
.meas tran k1f trig v(ph1) val={vdd/2} fall=2 targ v(ph1b) val={vdd/2} rise=2
.meas tran k1dr trig v(ph1d) val={vdd/2} rise=2 targ v(ph1db) val={vdd/2} fall=2
.meas tran k1df trig v(ph1d) val={vdd/2} fall=2 targ v(ph1db) val={vdd/2} rise=2
.meas tran k2r trig v(ph2) val={vdd/2} rise=2 targ v(ph2b) val={vdd/2} fall=2
.meas tran k2f trig v(ph2) val={vdd/2} fall=2 targ v(ph2b) val={vdd/2} rise=2
.meas tran k2dr trig v(ph2d) val={vdd/2} rise=2 targ v(ph2db) val={vdd/2} fall=2
.meas tran k2df trig v(ph2d) val={vdd/2} fall=2 targ v(ph2db) val={vdd/2} rise=2
.meas tran krr trig v(rst_i) val={vdd/2} rise=1 targ v(rstb) val={vdd/2} fall=1
.meas tran krf trig v(rst_i) val={vdd/2} fall=1 targ v(rstb) val={vdd/2} rise=1

* Edges at the loads, 20 to 80 percent
.meas tran e1r trig v(ph1) val={0.2*vdd} rise=2 targ v(ph1) val={0.8*vdd} rise=2
.meas tran e1f trig v(ph1) val={0.8*vdd} fall=2 targ v(ph1) val={0.2*vdd} fall=2
.meas tran e1dr trig v(ph1d) val={0.2*vdd} rise=2 targ v(ph1d) val={0.8*vdd} rise=2
.meas tran e1df trig v(ph1d) val={0.8*vdd} fall=2 targ v(ph1d) val={0.2*vdd} fall=2

* Supply current over whole cycles
.meas tran iavg avg i(Vdd) from=100n to=2100n

* Figures
* min() and max() pass a failed measure on as 1, so each figure also adds its parts
* times zero and fails with any of them.
.meas tran gap_ns param='1e9*min(min(min(ga1,ga2),ga3),min(min(gb1,gb2),gb3))+0*(ga1+ga2+ga3+gb1+gb2+gb3)'
.meas tran delay_ns param='1e9*min(min(min(d1r,d1f),min(d2r,d2f)),min(min(d1r3,d1f3),min(d2r3,d2f3)))+0*(d1r+d1f+d2r+d2f+d1r3+d1f3+d2r3+d2f3)'
.meas tran ph2_ns param='1e9*min(min(w1,w2),w3)+0*(w1+w2+w3)'
.meas tran strobe_ns param='1e9*max(max(s1,s2),s3)+0*(s1+s2+s3)'
.meas tran skew_ns param='1e9*max(max(max(max(abs(k1r),abs(k1f)),max(abs(k1dr),abs(k1df))),max(max(abs(k2r),abs(k2f)),max(abs(k2dr),abs(k2df)))),max(abs(krr),abs(krf)))+0*(k1r+k1f+k1dr+k1df+k2r+k2f+k2dr+k2df+krr+krf)'
.meas tran edge_ns param='1e9*max(max(e1r,e1f),max(e1dr,e1df))+0*(e1r+e1f+e1dr+e1df)'
.meas tran supply_ua param='-1e6*iavg'

.end
