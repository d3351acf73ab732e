Comparator offset, and decisions about it at +-1 mV and +-0.4 V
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
Vinp inp_step 0 PWL(0 {vic+0.0005} 450n {vic+0.0005} 451n {vic-0.0005} 950n {vic-0.0005} 951n {vic+0.2} 1450n {vic+0.2} 1451n {vic-0.0005} 1950n {vic-0.0005} 1951n {vic-0.2} 2450n {vic-0.2} 2451n {vic+0.0005} 2950n {vic+0.0005} 2951n {vic-0.0005} 3450n {vic-0.0005} 3451n {vic+0.0005})
Vinn inn_step 0 PWL(0 {vic-0.0005} 450n {vic-0.0005} 451n {vic+0.0005} 950n {vic+0.0005} 951n {vic-0.2} 1450n {vic-0.2} 1451n {vic+0.0005} 1950n {vic+0.0005} 1951n {vic+0.2} 2450n {vic+0.2} 2451n {vic-0.0005} 2950n {vic-0.0005} 2951n {vic+0.0005} 3450n {vic+0.0005} 3451n {vic-0.0005})

* Shift of the differential input, half on each side, set by the control block
Vshiftp inp_src inp_step 0
Vshiftn inn_src inn_step 0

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

.save v(clk) v(bs) v(inp) v(inn) v(inp_src) v(inn_src) v(vddc) i(Vddc)
.options method=gear reltol=1e-4

.control
set wr_vecnames

* Bisect the offset on the first decision, over +-40 mV in 12 probes
* Each probe is a transient from the reset state that reads bs 200 ns after the first clock edge.
* That edge decides on the first input step (+1 mV), so the shift is set 1 mV below the probe's
* input. The shifts are altered rather than reparsed, and the search and the check stay in this
* one run, because another run of the deck can draw another mismatch sample. Against a 0.1 ns
* step limit, the probes' 5 ns limit moved the offset of six tt samples by 40 uV at most, and
* 1 ns by up to 60 uV, so the solver and not the 20 uV of the search sets its accuracy.
let low = -0.04
let high = 0.04
let probe = 0
while probe < 12
  let middle = (low + high)/2
  let shift = (middle - 0.001)/2
  alter vshiftp dc = $&shift
  let shift = -shift
  alter vshiftn dc = $&shift
  tran 0.1n 300n 0 5n
  let last = length(time) - 1
  let input = v(inp_src)[last] - v(inn_src)[last]
  let level = v(bs)[last]
  let supply = v(vddc)[last]
  echo probe $&input $&level $&supply
  if level > supply/2
    let high = middle
  else
    let low = middle
  end
  let probe = probe + 1
end

* Check decisions and delay about the offset, for dsm/comparator.py
let shift = (low + high)/4
alter vshiftp dc = $&shift
let shift = -shift
alter vshiftn dc = $&shift
tran 0.1n 4100n
let vid = v(inp) - v(inn)
let kick = v(inp) - v(inp_src)
wrdata comparator_check.txt v(clk) v(bs) vid kick i(vddc)
.endc

.end
