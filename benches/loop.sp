* Integrator loop gain and phase margin
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vcm=0.9
.include ../spice/core.spice
.include ../build/opamp.spice
.include ../build/trim.spice
.include ../build/sampler.spice
.include ../build/dac.spice

* Supplies and references
vdd vdd 0 {vdd}
vref vref_src 0 0.9
rref vref_src vref 10
* bias current from a mirror of the chip's bias block: 5 MOhm and 0.2 pF at its output
ib vdd ibias 10u
rib vdd ibias 5meg
cib ibias 0 0.2p
vin vin_src 0 {vcm}
rinp vin_src vin_p 100
rinn vin_src vin_n 100

* Switch state
* Phase lines are DC levels through 1 kOhm, phase 2 first. The analysis swaps them for phase 1.
vph1 ph1_src 0 0
vph1b ph1b_src 0 {vdd}
vph2 ph2_src 0 {vdd}
vph2b ph2b_src 0 0
r1 ph1_src ph1 1k
r2 ph1b_src ph1b 1k
r3 ph1_src ph1d 1k
r4 ph1b_src ph1db 1k
r5 ph2_src ph2 1k
r6 ph2b_src ph2b 1k
r7 ph2_src ph2d 1k
r8 ph2b_src ph2db 1k

* Trim code 32, no reset, input not shorted, DAC bit 1
vhi hi 0 {vdd}
rt5 hi trim5 1k
rt4 0 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rrst 0 rst 1k
rrstb hi rstb 1k
rshort 0 short 1k
rbit hi bit 1k

* Core and the cells that load it
xcore vdd 0 ibias vref sum_p sum_n vb out_p out_n fb_p fb_n cs_bot_p cs_bot_n cd_bot_p cd_bot_n
+ trim5 trim4 trim3 trim2 trim1 trim0 rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db core
xsampler vdd 0 vin_p vin_n cs_bot_p cs_bot_n short ph1d ph1db ph2d ph2db sampler
xdac vdd 0 vref bit cd_bot_p cd_bot_n ph1d ph1db ph2d ph2db dac
* comparator input and wiring, estimated
cload_p fb_p 0 20f
cload_n fb_n 0 20f

* Loop break between out and fb
* Series voltage probes and shunt current probes into out, for the double-injection method.
vprobe_p fb_p out_p dc 0 ac 0
vprobe_n fb_n out_n dc 0 ac 0
iprobe_p 0 out_p dc 0 ac 0
iprobe_n 0 out_n dc 0 ac 0

* DC servo, bench only
* Holds each summing node's common mode at vb and the output difference near zero, so that
* the operating point is not left to gmin across the pseudo-resistors. The inductors open it
* above about 1 Hz, below every frequency that the rows read.
lservo_p sum_p servo_p 1e12
lservo_n sum_n servo_n 1e12
eservo_p servo_p 0 vol='v(vb) + 0.5*(v(out_p) - v(out_n))'
eservo_n servo_n 0 vol='v(vb) - 0.5*(v(out_p) - v(out_n))'

* Operating point by gmin stepping, the averaging node of the extracted core starting at vref
.options noopiter
.nodeset v(xcore.xopamp_vcms)=0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* phase 2 switch state
op
let ph2_sum_offset_mv = 1000*((v(sum_p) + v(sum_n))/2 - v(vb))
let ph2_out_cm_mv = 1000*((v(out_p) + v(out_n))/2 - v(vref))
* headroom of the pair, the tail, the first-stage loads and the output stage, from labelled nets
let ph2_tail_vsd = v(vdd) - v(xcore.xopamp_tail)
let ph2_pair_p_vsd = v(xcore.xopamp_tail) - v(xcore.xopamp_d_p)
let ph2_pair_n_vsd = v(xcore.xopamp_tail) - v(xcore.xopamp_d_n)
let ph2_load_p_vds = v(xcore.xopamp_d_p)
let ph2_load_n_vds = v(xcore.xopamp_d_n)
let ph2_sink_p_vds = v(out_p)
let ph2_sink_n_vds = v(out_n)
let ph2_source_p_vsd = v(vdd) - v(out_p)
let ph2_source_n_vsd = v(vdd) - v(out_n)
let ph2_bias_vsg = v(vdd) - v(xcore.xopamp_vbp)
print ph2_sum_offset_mv ph2_out_cm_mv ph2_tail_vsd ph2_pair_p_vsd ph2_pair_n_vsd ph2_load_p_vds ph2_load_n_vds ph2_sink_p_vds ph2_sink_n_vds ph2_source_p_vsd ph2_source_n_vsd ph2_bias_vsg
* dm probes, voltage then current
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
ac dec 20 10 1g
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 180
ac dec 20 10 1g
let tv = -(ac1.v(out_p) - ac1.v(out_n))/(ac1.v(fb_p) - ac1.v(fb_n))
let if = -(ac2.i(vprobe_p) - ac2.i(vprobe_n))/2
let ti = (0.5 - if)/if
let opamp = -(ac1.v(out_p) - ac1.v(out_n))/(ac1.v(sum_p) - ac1.v(sum_n))
let beta = (ac1.v(sum_p) - ac1.v(sum_n))/(ac1.v(fb_p) - ac1.v(fb_n))
wrdata loop_ph2_dm.txt tv ti opamp beta
* cm probes, voltage then current
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 0
ac dec 20 10 1g
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 0
ac dec 20 10 1g
let tv = -(ac3.v(out_p) + ac3.v(out_n))/(ac3.v(fb_p) + ac3.v(fb_n))
let if = -(ac4.i(vprobe_p) + ac4.i(vprobe_n))
let ti = (1 - if)/if
wrdata loop_ph2_cm.txt tv ti
* phase 1 switch state
let vsup = op1.v(vdd)
alter vph1 dc = $&vsup
alter vph1b dc = 0
alter vph2 dc = 0
alter vph2b dc = $&vsup
op
let ph1_sum_offset_mv = 1000*((v(sum_p) + v(sum_n))/2 - v(vb))
let ph1_out_cm_mv = 1000*((v(out_p) + v(out_n))/2 - v(vref))
* headroom of the pair, the tail, the first-stage loads and the output stage, from labelled nets
let ph1_tail_vsd = v(vdd) - v(xcore.xopamp_tail)
let ph1_pair_p_vsd = v(xcore.xopamp_tail) - v(xcore.xopamp_d_p)
let ph1_pair_n_vsd = v(xcore.xopamp_tail) - v(xcore.xopamp_d_n)
let ph1_load_p_vds = v(xcore.xopamp_d_p)
let ph1_load_n_vds = v(xcore.xopamp_d_n)
let ph1_sink_p_vds = v(out_p)
let ph1_sink_n_vds = v(out_n)
let ph1_source_p_vsd = v(vdd) - v(out_p)
let ph1_source_n_vsd = v(vdd) - v(out_n)
let ph1_bias_vsg = v(vdd) - v(xcore.xopamp_vbp)
print ph1_sum_offset_mv ph1_out_cm_mv ph1_tail_vsd ph1_pair_p_vsd ph1_pair_n_vsd ph1_load_p_vds ph1_load_n_vds ph1_sink_p_vds ph1_sink_n_vds ph1_source_p_vsd ph1_source_n_vsd ph1_bias_vsg
* dm probes, voltage then current
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 180
ac dec 20 10 1g
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 180
ac dec 20 10 1g
let tv = -(ac5.v(out_p) - ac5.v(out_n))/(ac5.v(fb_p) - ac5.v(fb_n))
let if = -(ac6.i(vprobe_p) - ac6.i(vprobe_n))/2
let ti = (0.5 - if)/if
let opamp = -(ac5.v(out_p) - ac5.v(out_n))/(ac5.v(sum_p) - ac5.v(sum_n))
let beta = (ac5.v(sum_p) - ac5.v(sum_n))/(ac5.v(fb_p) - ac5.v(fb_n))
wrdata loop_ph1_dm.txt tv ti opamp beta
* cm probes, voltage then current
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0
alter @vprobe_p[acmag] = 0.5
alter @vprobe_n[acmag] = 0.5
alter @vprobe_n[acphase] = 0
ac dec 20 10 1g
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 0.5
alter @iprobe_n[acmag] = 0.5
alter @iprobe_n[acphase] = 0
ac dec 20 10 1g
let tv = -(ac7.v(out_p) + ac7.v(out_n))/(ac7.v(fb_p) + ac7.v(fb_n))
let if = -(ac8.i(vprobe_p) + ac8.i(vprobe_n))
let ti = (1 - if)/if
wrdata loop_ph1_cm.txt tv ti
.endc
.end
