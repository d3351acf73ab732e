* Modulator start-up from either rail
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 vcm=0.9 start=0
.include ../spice/core.spice
.include ../spice/integrator.spice
.include ../spice/modulator.spice
.include ../build/opamp.spice
.include ../build/trim.spice
.include ../build/sampler.spice
.include ../build/dac.spice
.include ../build/clockgen.spice
.include ../build/comparator.spice

* Supply, reference and bias ramp over 1 us
vsup vdd 0 pwl(0 0 1u {vdd})
vref vref_src 0 pwl(0 0 1u 0.9)
rref vref_src vref 10
ib vdd ibias pwl(0 0 1u 10u)
* mirror output of the chip's bias block: 5 MOhm and 0.2 pF
rib vdd ibias 5meg
cib ibias 0 0.2p
vin vin_src 0 pwl(0 0 1u {vcm})
rinp vin_src vin_p 100
rinn vin_src vin_n 100

* Clock running from the start, at the level of the ramping supply
vclk_unit clk_unit 0 pulse(0 1 10n 1n 1n 249n 500n)
bclk clk_src 0 v = v(vdd)*v(clk_unit)
rclk clk_src clk 1k

* Trim code 32, no reset, input not shorted
rt5 vdd trim5 1k
rt4 0 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k
rrst 0 rst 1k
rshort 0 short 1k

xmod vdd 0 vin_p vin_n vref ibias clk trim5 trim4 trim3 trim2 trim1 trim0 short rst bs modulator
cbs bs 0 20f

* Hold the summing nodes at vss (start = 0) or at the supply (start = 1) through the ramp
* The bench-only hold follows the supply, so no switch junction on the summing nodes forward-biases
* before it opens at 1 us, the instant from which the cycles count.
bhold hold 0 v = {start}*v(vdd)
vrelease release 0 pwl(0 1 1u 1 1.001u 0)
shold_p hold xmod.xintegrator.sum_p release 0 hold_switch
shold_n hold xmod.xintegrator.sum_n release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15


* Operating point by gmin stepping
.options noopiter
.tran 1n 41u 0 5n
.save v(xmod.xintegrator.xcore.xopamp_vcms) v(xmod.xintegrator.sum_p) v(xmod.xintegrator.sum_n) v(xmod.xintegrator.vb) v(xmod.out_p) v(xmod.out_n) v(vref) v(clk) v(vdd)

.control
run
set wr_vecnames
let sum_cm = (v(xmod.xintegrator.sum_p) + v(xmod.xintegrator.sum_n))/2 - v(xmod.xintegrator.vb)
let out_cm = (v(xmod.out_p) + v(xmod.out_n))/2 - v(vref)
let out_dm = v(xmod.out_p) - v(xmod.out_n)
let sum_level = (v(xmod.xintegrator.sum_p) + v(xmod.xintegrator.sum_n))/2
let supply = v(vdd)
let cm_node = v(xmod.xintegrator.xcore.xopamp_vcms) - v(vref)
wrdata startup.txt sum_cm out_cm out_dm sum_level supply cm_node
.endc
.end
