Mid-rail switch on-resistance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include build/sampler.spice
.include build/dac.spice

* Supply and the passed voltage
Vdd vdd 0 {vdd}
Vpass pass 0 0.9
Vstep step 0 -1m

* Hold each control input through 1 kOhm
Vhigh high_src 0 {vdd}
Rhigh high_src high 1k
Rlow low 0 1k

* Input switches closed by ph1d, short low
Ein1 in1 0 pass 0 1
Vin1p in1 in1_p 0
Vin1n in1 in1_n 0
Ebot1 bot1 0 pass step 1
X1 vdd 0 in1_p in1_n bot1 bot1 low high low low high sampler

* Short closed by ph2d, with the inputs at the passed voltage so that the open switches carry nothing
Ein2 in2 0 pass 0 1
Vsh2 in2 bot2_p 0
Ebot2 bot2_n 0 pass step 1
X2 vdd 0 in2 in2 bot2_p bot2_n low low high high low sampler

* Short closed by the short input during ph1d
Ein3 in3 0 pass 0 1
Vsh3 in3 bot3_p 0
Ebot3 bot3_n 0 pass step 1
X3 vdd 0 in3 in3 bot3_p bot3_n high high low low high sampler

* Reference switch of side p closed by bit high in ph2d, with the other plate held at the reference
Eref4 ref4 0 pass 0 1
Vref4 ref4 ref4_pin 0
Ebot4 bot4_p 0 pass step 1
Ehold4 bot4_n 0 pass 0 1
X4 vdd 0 ref4_pin high bot4_p bot4_n low high high low dac

* Reference switch of side n closed by bit low in ph2d
Eref5 ref5 0 pass 0 1
Vref5 ref5 ref5_pin 0
Ebot5 bot5_n 0 pass step 1
Ehold5 bot5_p 0 pass 0 1
X5 vdd 0 ref5_pin low bot5_p bot5_n low high high low dac

.save i(Vin1p) i(Vin1n) i(Vsh2) i(Vsh3) i(Vref4) i(Vref5)

.control
dc Vpass 0.3 1.5 0.01

* Convert the 1 mV drop to kOhm
let ron_input = 1e-3 / abs(i(Vin1p)) / 1e3
let ron_input_n = 1e-3 / abs(i(Vin1n)) / 1e3
let ron_short = 1e-3 / abs(i(Vsh2)) / 1e3
let ron_short_cal = 1e-3 / abs(i(Vsh3)) / 1e3
let ron_vref = 1e-3 / abs(i(Vref4)) / 1e3
let ron_vref_n = 1e-3 / abs(i(Vref5)) / 1e3

* Report the worst point of each switch
let input_kohm = vecmax(ron_input)
if vecmax(ron_input_n) > input_kohm
  let input_kohm = vecmax(ron_input_n)
end
let short_kohm = vecmax(ron_short)
if vecmax(ron_short_cal) > short_kohm
  let short_kohm = vecmax(ron_short_cal)
end
let vref_kohm = vecmax(ron_vref)
if vecmax(ron_vref_n) > vref_kohm
  let vref_kohm = vecmax(ron_vref_n)
end
let max_kohm = input_kohm
if short_kohm > max_kohm
  let max_kohm = short_kohm
end
if vref_kohm > max_kohm
  let max_kohm = vref_kohm
end
echo "ron_input_kohm = $&input_kohm"
echo "ron_vref_kohm = $&vref_kohm"
echo "ron_short_kohm = $&short_kohm"
echo "ron_max_kohm = $&max_kohm"
.endc
.end
