* Integrator settling and reset recovery
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vcm=0.9
.include ../spice/core.spice
.include ../spice/integrator.spice
.include ../build/opamp.spice
.include ../build/trim.spice
.include ../build/sampler.spice
.include ../build/dac.spice
.include ../build/clockgen.spice
.include ../build/comparator.spice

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

* Clock
* Cycles 4 and 10 have a 2 us low phase, so that phase 2 runs to its final value.
vclk clk_src 0 pwl(0 0 10n 0 11n {vdd} 260n {vdd} 261n 0 510n 0 511n {vdd} 760n {vdd} 761n 0
+ 1010n 0 1011n {vdd} 1260n {vdd} 1261n 0 1510n 0 1511n {vdd} 1760n {vdd} 1761n 0
+ 2010n 0 2011n {vdd} 2260n {vdd} 2261n 0 4510n 0 4511n {vdd} 4760n {vdd} 4761n 0
+ 5010n 0 5011n {vdd} 5260n {vdd} 5261n 0 5510n 0 5511n {vdd} 5760n {vdd} 5761n 0
+ 6010n 0 6011n {vdd} 6260n {vdd} 6261n 0 6510n 0 6511n {vdd} 6760n {vdd} 6761n 0
+ 7010n 0 7011n {vdd} 7260n {vdd} 7261n 0 9510n 0 9511n {vdd} 9760n {vdd} 9761n 0 9900n 0)
rclk clk_src clk 1k

* Reset in cycles 0 to 3, 5 to 6 and 8 to 9
vrst rst_src 0 pwl(0 {vdd} 2030n {vdd} 2031n 0 4530n 0 4531n {vdd} 5530n {vdd} 5531n 0
+ 6030n 0 6031n {vdd} 7030n {vdd} 7031n 0)
rrst rst_src rst 1k

* DAC bit 0 in cycles 4 and 7, a full-scale step up from a cleared integrator, and bit 1 in
* cycle 10, the step down
vbit bit_src 0 pwl(0 {vdd} 2030n {vdd} 2031n 0 4530n 0 4531n {vdd} 5530n {vdd} 5531n 0
+ 6030n 0 6031n {vdd})
rbit bit_src bit 1k

* Trim code 32, input not shorted
vhi hi 0 {vdd}
rt5 hi trim5 1k
rt4 0 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rshort 0 short 1k

* Integrator, DAC, clock generator and the comparator as load
xclock vdd 0 clk rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe rst_i rstb clockgen
xint vdd 0 ibias vref vin_p vin_n out_p out_n cd_bot_p cd_bot_n
+ trim5 trim4 trim3 trim2 trim1 trim0 short rst_i rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db integrator
xdac vdd 0 vref bit cd_bot_p cd_bot_n ph1d ph1db ph2d ph2db dac
xcomp vdd 0 out_p out_n strobe bs comparator
cbs bs 0 20f


* Operating point of the summing nodes and the common-mode sense, bench only
* Neither the summing nodes' common mode nor vcms has a DC path that an operating point can rely
* on. Switches hold the summing nodes at vb, so that the first step starts from the integrator's
* working point and not from a common mode that the DAC capacitors take 20 cycles to restore, and
* vcms at the outputs' average, where power-up leaves its capacitors empty. They open at 10 ns,
* before the first clock edge, so that nothing of the bench's stays connected in the transient.
bhold_sum hold_sum 0 v = v(xint.vb)
bhold_cm hold_cm 0 v = 0.5*(v(out_p) + v(out_n))
vrelease release 0 pwl(0 1 10n 1 10.1n 0)
shold_p hold_sum xint.sum_p release 0 hold_switch
shold_n hold_sum xint.sum_n release 0 hold_switch
shold_cm hold_cm xint.xcore.xopamp_vcms release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15

* Operating point by gmin stepping
.options noopiter
.tran 1n 9900n 0 2n
.save v(out_p) v(out_n) v(ph2d) v(clk) v(vdd) v(xint.xcore.xopamp_vcms) v(vref)

.control
run
let half = v(vdd)[0]/2
let out = v(out_p) - v(out_n)
meas tran start_a when v(ph2d)=$&half rise=5
meas tran start_b when v(ph2d)=$&half rise=8
meas tran start_c when v(ph2d)=$&half rise=11
let before_a = start_a - 10e-9
let at_a = start_a + 200e-9
let final_a = start_a + 1900e-9
let at_b = start_b + 200e-9
let before_c = start_c - 10e-9
let at_c = start_c + 200e-9
let final_c = start_c + 1900e-9
meas tran out_before find out at=$&before_a
meas tran out_200ns find out at=$&at_a
meas tran out_final find out at=$&final_a
meas tran out_after_reset find out at=$&at_b
meas tran down_before find out at=$&before_c
meas tran down_200ns find out at=$&at_c
meas tran down_final find out at=$&final_c
let step = out_final - out_before
let step_down = down_final - down_before
let error_up_pct = 100*abs(out_200ns - out_final)/abs(step)
let error_down_pct = 100*abs(down_200ns - down_final)/abs(step_down)
* take the worse direction
let error_pct = error_up_pct
if error_down_pct > error_up_pct
  let error_pct = error_down_pct
end
let reset_error_pct = 100*abs(out_after_reset - out_200ns)/abs(step)
* common-mode sense node at each instant read, for the guard
let cm_node = 1000*(v(xint.xcore.xopamp_vcms) - v(vref))
meas tran before_a_cm_node_mv find cm_node at=$&before_a
meas tran at_a_cm_node_mv find cm_node at=$&at_a
meas tran final_a_cm_node_mv find cm_node at=$&final_a
meas tran at_b_cm_node_mv find cm_node at=$&at_b
meas tran before_c_cm_node_mv find cm_node at=$&before_c
meas tran at_c_cm_node_mv find cm_node at=$&at_c
meas tran final_c_cm_node_mv find cm_node at=$&final_c
* outputs' common mode from vref at the settled instants, the one of largest magnitude, for the
* crossings' record
let out_cm = 1000*(0.5*(v(out_p) + v(out_n)) - v(vref))
meas tran final_a_out_cm find out_cm at=$&final_a
meas tran before_c_out_cm find out_cm at=$&before_c
meas tran final_c_out_cm find out_cm at=$&final_c
let out_cm_mv = final_a_out_cm
if abs(before_c_out_cm) > abs(out_cm_mv)
  let out_cm_mv = before_c_out_cm
end
if abs(final_c_out_cm) > abs(out_cm_mv)
  let out_cm_mv = final_c_out_cm
end
print step step_down error_up_pct error_down_pct error_pct reset_error_pct out_cm_mv
.endc
.end
