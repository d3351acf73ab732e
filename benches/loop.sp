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
* The switched-capacitor common-mode sense leaves vcms with no DC path, so the servo also holds
* it at the average of fb, where its capacitors carry no charge.
lservo_cm xcore.xopamp_vcms servo_cm 1e12
eservo_cm servo_cm 0 vol='0.5*(v(fb_p) + v(fb_n))'

* Operating-point sensors, bench only
* Every .ac solves its own operating point. A diode's voltage is kept from that solution, so
* these reverse-biased diodes (no charge, 1e-30 A) report the nodes of the analysis just run.
dsense_vdd 0 vdd sensor
dsense_vref 0 vref sensor
dsense_vb 0 vb sensor
dsense_sum_p 0 sum_p sensor
dsense_sum_n 0 sum_n sensor
dsense_out_p 0 out_p sensor
dsense_out_n 0 out_n sensor
dsense_tail 0 xcore.xopamp_tail sensor
dsense_d_p 0 xcore.xopamp_d_p sensor
dsense_d_n 0 xcore.xopamp_d_n sensor
dsense_vbp 0 xcore.xopamp_vbp sensor
dsense_vcms 0 xcore.xopamp_vcms sensor
.model sensor d is=1e-30 cjo=0

* Operating point by gmin stepping
.options noopiter

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
let vsup = @vdd[dc]

* Run phase 2, then phase 1; in each, the differential and common-mode probes, voltage then
* current. Each analysis prints the operating point it solved, as STATE_ANALYSIS_NODE.
foreach state 2 1
  if $state = 1
    alter vph1 dc = $&vsup
    alter vph1b dc = 0
    alter vph2 dc = 0
    alter vph2b dc = $&vsup
  end
  foreach analysis 1 2 3 4
    alter @vprobe_p[acmag] = 0
    alter @vprobe_n[acmag] = 0
    alter @iprobe_p[acmag] = 0
    alter @iprobe_n[acmag] = 0
    if $analysis = 1
      alter @vprobe_p[acmag] = 0.5
      alter @vprobe_n[acmag] = 0.5
      alter @vprobe_n[acphase] = 180
    end
    if $analysis = 2
      alter @iprobe_p[acmag] = 0.5
      alter @iprobe_n[acmag] = 0.5
      alter @iprobe_n[acphase] = 180
    end
    if $analysis = 3
      alter @vprobe_p[acmag] = 0.5
      alter @vprobe_n[acmag] = 0.5
      alter @vprobe_n[acphase] = 0
    end
    if $analysis = 4
      alter @iprobe_p[acmag] = 0.5
      alter @iprobe_n[acmag] = 0.5
      alter @iprobe_n[acphase] = 0
    end
    ac dec 20 10 1g
    foreach node vdd vref vb sum_p sum_n out_p out_n tail d_p d_n vbp vcms
      let level = -@dsense_{$node}[vd]
      echo ph{$state}_{$analysis}_{$node} = $&level
    end
    let cm_node = 1000*(@dsense_vref[vd] - @dsense_vcms[vd])
    echo ph{$state}_{$analysis}_cm_node_mv = $&cm_node
  end
end

* Loop data, phase 2 from ac1 to ac4, phase 1 from ac5 to ac8
let tv = -(ac1.v(out_p) - ac1.v(out_n))/(ac1.v(fb_p) - ac1.v(fb_n))
let if = -(ac2.i(vprobe_p) - ac2.i(vprobe_n))/2
let ti = (0.5 - if)/if
let opamp = -(ac1.v(out_p) - ac1.v(out_n))/(ac1.v(sum_p) - ac1.v(sum_n))
let beta = (ac1.v(sum_p) - ac1.v(sum_n))/(ac1.v(fb_p) - ac1.v(fb_n))
wrdata loop_ph2_dm.txt tv ti opamp beta
let tv = -(ac3.v(out_p) + ac3.v(out_n))/(ac3.v(fb_p) + ac3.v(fb_n))
let if = -(ac4.i(vprobe_p) + ac4.i(vprobe_n))
let ti = (1 - if)/if
wrdata loop_ph2_cm.txt tv ti
let tv = -(ac5.v(out_p) - ac5.v(out_n))/(ac5.v(fb_p) - ac5.v(fb_n))
let if = -(ac6.i(vprobe_p) - ac6.i(vprobe_n))/2
let ti = (0.5 - if)/if
let opamp = -(ac5.v(out_p) - ac5.v(out_n))/(ac5.v(sum_p) - ac5.v(sum_n))
let beta = (ac5.v(sum_p) - ac5.v(sum_n))/(ac5.v(fb_p) - ac5.v(fb_n))
wrdata loop_ph1_dm.txt tv ti opamp beta
let tv = -(ac7.v(out_p) + ac7.v(out_n))/(ac7.v(fb_p) + ac7.v(fb_n))
let if = -(ac8.i(vprobe_p) + ac8.i(vprobe_n))
let ti = (1 - if)/if
wrdata loop_ph1_cm.txt tv ti
.endc
.end
