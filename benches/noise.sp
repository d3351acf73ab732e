* Integrator noise in each switch state
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vcm=0.9
.include ../spice/core.spice
.include ../build/opamp.spice
.include ../build/trim.spice
.include ../build/sampler.spice
.include ../build/dac.spice

* Supplies and references
* The bench's own resistors are noiseless, so the estimate holds only the macro's noise.
vdd vdd 0 {vdd}
vref vref_src 0 0.9
rref vref_src vref 10 noisy=0
* bias current from a mirror of the chip's bias block: 5 MOhm and 0.2 pF at its output
ib vdd ibias 10u
rib vdd ibias 5meg noisy=0
cib ibias 0 0.2p
vin vin_src 0 dc {vcm} ac 1
rinp vin_src vin_p 100 noisy=0
rinn vin_src vin_n 100 noisy=0

* Switch state
* Phase lines are DC levels through 1 kOhm, phase 1 first. The analysis swaps them for phase 2.
vph1 ph1_src 0 {vdd}
vph1b ph1b_src 0 0
vph2 ph2_src 0 0
vph2b ph2b_src 0 {vdd}
r1 ph1_src ph1 1k noisy=0
r2 ph1b_src ph1b 1k noisy=0
r3 ph1_src ph1d 1k noisy=0
r4 ph1b_src ph1db 1k noisy=0
r5 ph2_src ph2 1k noisy=0
r6 ph2b_src ph2b 1k noisy=0
r7 ph2_src ph2d 1k noisy=0
r8 ph2b_src ph2db 1k noisy=0

* Trim code 32, no reset, input not shorted, DAC bit 1
vhi hi 0 {vdd}
rt5 hi trim5 1k noisy=0
rt4 0 trim4 1k noisy=0
rt3 0 trim3 1k noisy=0
rt2 0 trim2 1k noisy=0
rt1 0 trim1 1k noisy=0
rt0 0 trim0 1k noisy=0
rrst 0 rst 1k noisy=0
rrstb hi rstb 1k noisy=0
rshort 0 short 1k noisy=0
rbit hi bit 1k noisy=0

* Core with out joined to fb, and the cells that load it
xcore vdd 0 ibias vref sum_p sum_n vb out_p out_n out_p out_n cs_bot_p cs_bot_n cd_bot_p cd_bot_n
+ trim5 trim4 trim3 trim2 trim1 trim0 rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db core
xsampler vdd 0 vin_p vin_n cs_bot_p cs_bot_n short ph1d ph1db ph2d ph2db sampler
xdac vdd 0 vref bit cd_bot_p cd_bot_n ph1d ph1db ph2d ph2db dac
* comparator input and wiring, estimated
cload_p out_p 0 20f
cload_n out_n 0 20f

* DC servo, bench only
* Holds each summing node's common mode at vb and the output difference near zero, as in the
* loop bench. The inductors open it above about 1 Hz, below the band that the estimate reads.
lservo_p sum_p servo_p 1e12
lservo_n sum_n servo_n 1e12
eservo_p servo_p 0 vol='v(vb) + 0.5*(v(out_p) - v(out_n))'
eservo_n servo_n 0 vol='v(vb) - 0.5*(v(out_p) - v(out_n))'

* Sampled charge
* Noiseless sources form each state's stored charge as the integrator output step it makes,
* in volts on Cint (120 units a side). Phase 1 stores the charge of Cs and Cdac (60 units each)
* and of the trim groups (1 to 32 units) against their top plates at vb. Phase 2 stores the
* charge on Cint. The probes read the extracted core's flat net names.
ecs_p cs_p 0 xcore.xcaps_cs_top_p cs_bot_p 1
ecs_n cs_n 0 xcore.xcaps_cs_top_n cs_bot_n 1
ecd_p cd_p 0 xcore.xcaps_cd_top_p cd_bot_p 1
ecd_n cd_n 0 xcore.xcaps_cd_top_n cd_bot_n 1
et0 t0 0 xcore.xtrim_bot_n0 xcore.xtrim_bot_p0 1
et1 t1 0 xcore.xtrim_bot_n1 xcore.xtrim_bot_p1 1
et2 t2 0 xcore.xtrim_bot_n2 xcore.xtrim_bot_p2 1
et3 t3 0 xcore.xtrim_bot_n3 xcore.xtrim_bot_p3 1
et4 t4 0 xcore.xtrim_bot_n4 xcore.xtrim_bot_p4 1
et5 t5 0 xcore.xtrim_bot_n5 xcore.xtrim_bot_p5 1
etop ttop 0 xcore.xtrim_top_p xcore.xtrim_top_n 1
etrim trim 0 vol='63*v(ttop) + v(t0) + 2*v(t1) + 4*v(t2) + 8*v(t3) + 16*v(t4) + 32*v(t5)'
eph1 phase1 0 vol='(60*(v(cs_p) - v(cs_n)) + 60*(v(cd_p) - v(cd_n)) + v(trim))/120'
eph2 phase2 0 vol='v(out_p) - v(sum_p) - v(out_n) + v(sum_n)'

* The switched-capacitor common-mode sense leaves vcms with no DC path, so a servo holds it at
* the outputs' average, where its capacitors carry no charge, as in the loop bench.
lservo_cm xcore.xopamp_vcms servo_cm 1e12
eservo_cm servo_cm 0 vol='0.5*(v(out_p) + v(out_n))'

* Operating-point sensors, bench only
* Each .noise solves its own operating point, which these reverse-biased diodes keep.
dsense_vref 0 vref sensor
dsense_vcms 0 xcore.xopamp_vcms sensor
.model sensor d is=1e-30 cjo=0

* Operating point by gmin stepping
.options noopiter

.control
set wr_singlescale
set wr_vecnames
set sqrnoise
option numdgt=8
* phase 1 switch state
op
noise v(phase1) vin dec 20 10 10g 1
let cm_node = 1000*(@dsense_vref[vd] - @dsense_vcms[vd])
echo ph1_cm_node_mv = $&cm_node
setplot noise1
wrdata noise_ph1.txt onoise_spectrum
setplot noise2
print all > noise_ph1_sources.txt
* phase 2 switch state
let vsup = op1.v(vdd)
alter vph1 dc = 0
alter vph1b dc = $&vsup
alter vph2 dc = $&vsup
alter vph2b dc = 0
noise v(phase2) vin dec 20 10 10g 1
let cm_node = 1000*(@dsense_vref[vd] - @dsense_vcms[vd])
echo ph2_cm_node_mv = $&cm_node
setplot noise3
wrdata noise_ph2.txt onoise_spectrum
setplot noise4
print all > noise_ph2_sources.txt
.endc
.end
