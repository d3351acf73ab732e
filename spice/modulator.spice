* Delta-sigma modulator macro

.subckt modulator vdd vss vin_p vin_n vref ibias clk trim5 trim4 trim3 trim2 trim1 trim0 short rst bs

* Clock phases and reset buffer
xclock vdd vss clk rst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db strobe rst_i rstb clockgen

* Integrator
xintegrator vdd vss ibias vref vin_p vin_n out_p out_n cd_bot_p cd_bot_n
+ trim5 trim4 trim3 trim2 trim1 trim0 short rst_i rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db integrator

* Feedback DAC, driven by the comparator's decision
xdac vdd vss vref bs cd_bot_p cd_bot_n ph1d ph1db ph2d ph2db dac

* Comparator
xcomparator vdd vss out_p out_n strobe bs comparator
.ends
