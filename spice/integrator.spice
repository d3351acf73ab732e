* Switched-capacitor integrator

.subckt integrator vdd vss ibias vref vin_p vin_n out_p out_n cd_bot_p cd_bot_n
+ trim5 trim4 trim3 trim2 trim1 trim0 short rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db

* Core with out joined to fb
xcore vdd vss ibias vref sum_p sum_n vb out_p out_n out_p out_n cs_bot_p cs_bot_n cd_bot_p cd_bot_n
+ trim5 trim4 trim3 trim2 trim1 trim0 rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db core

* Input sampling switches
xsampler vdd vss vin_p vin_n cs_bot_p cs_bot_n short ph1d ph1db ph2d ph2db sampler
.ends
