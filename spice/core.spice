* Integrator core

* Unit capacitor group
* Every ratio-critical capacitor (Cs, Cdac, Cint and the trim array) is built of the same
* 2 x 2 um unit, because the kit widens each side of a unit by a corner-dependent dw and units
* of two sizes would not keep their ratio over the capacitor corners. Every unit is its own
* instance so that each draws its own mismatch.
.subckt unit_caps10 top bot
xc1 top bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xc2 top bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xc3 top bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xc4 top bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xc5 top bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xc6 top bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xc7 top bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xc8 top bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xc9 top bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
xc10 top bot sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1
.ends

* Transmission gate, low threshold
* Sized for the summing-node and vb range of 0.6 V to 1.45 V at every corner.
.subckt tgate a b on onb vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp a onb b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* Integrator capacitor array with its top-plate and reset switches
.subckt caparray vdd vss vb sum_p sum_n out_p out_n fb_p fb_n cs_bot_p cs_bot_n cd_bot_p cd_bot_n
+ rst rstb ph1 ph1b ph2 ph2b

* Sampling capacitors, 60 units a side
xcs_p1 cs_top_p cs_bot_p unit_caps10
xcs_p2 cs_top_p cs_bot_p unit_caps10
xcs_p3 cs_top_p cs_bot_p unit_caps10
xcs_p4 cs_top_p cs_bot_p unit_caps10
xcs_p5 cs_top_p cs_bot_p unit_caps10
xcs_p6 cs_top_p cs_bot_p unit_caps10
xcs_n1 cs_top_n cs_bot_n unit_caps10
xcs_n2 cs_top_n cs_bot_n unit_caps10
xcs_n3 cs_top_n cs_bot_n unit_caps10
xcs_n4 cs_top_n cs_bot_n unit_caps10
xcs_n5 cs_top_n cs_bot_n unit_caps10
xcs_n6 cs_top_n cs_bot_n unit_caps10

* DAC capacitors, 60 units a side
xcd_p1 cd_top_p cd_bot_p unit_caps10
xcd_p2 cd_top_p cd_bot_p unit_caps10
xcd_p3 cd_top_p cd_bot_p unit_caps10
xcd_p4 cd_top_p cd_bot_p unit_caps10
xcd_p5 cd_top_p cd_bot_p unit_caps10
xcd_p6 cd_top_p cd_bot_p unit_caps10
xcd_n1 cd_top_n cd_bot_n unit_caps10
xcd_n2 cd_top_n cd_bot_n unit_caps10
xcd_n3 cd_top_n cd_bot_n unit_caps10
xcd_n4 cd_top_n cd_bot_n unit_caps10
xcd_n5 cd_top_n cd_bot_n unit_caps10
xcd_n6 cd_top_n cd_bot_n unit_caps10

* Integrating capacitors, 120 units a side
* The bottom plate faces the op-amp output, which drives its substrate capacitance.
xci_p1 sum_p fb_p unit_caps10
xci_p2 sum_p fb_p unit_caps10
xci_p3 sum_p fb_p unit_caps10
xci_p4 sum_p fb_p unit_caps10
xci_p5 sum_p fb_p unit_caps10
xci_p6 sum_p fb_p unit_caps10
xci_p7 sum_p fb_p unit_caps10
xci_p8 sum_p fb_p unit_caps10
xci_p9 sum_p fb_p unit_caps10
xci_p10 sum_p fb_p unit_caps10
xci_p11 sum_p fb_p unit_caps10
xci_p12 sum_p fb_p unit_caps10
xci_n1 sum_n fb_n unit_caps10
xci_n2 sum_n fb_n unit_caps10
xci_n3 sum_n fb_n unit_caps10
xci_n4 sum_n fb_n unit_caps10
xci_n5 sum_n fb_n unit_caps10
xci_n6 sum_n fb_n unit_caps10
xci_n7 sum_n fb_n unit_caps10
xci_n8 sum_n fb_n unit_caps10
xci_n9 sum_n fb_n unit_caps10
xci_n10 sum_n fb_n unit_caps10
xci_n11 sum_n fb_n unit_caps10
xci_n12 sum_n fb_n unit_caps10

* Top-plate switches
xts_p1 cs_top_p vb ph1 ph1b vdd vss tgate
xts_p2 cs_top_p sum_p ph2 ph2b vdd vss tgate
xts_n1 cs_top_n vb ph1 ph1b vdd vss tgate
xts_n2 cs_top_n sum_n ph2 ph2b vdd vss tgate
xtd_p1 cd_top_p vb ph1 ph1b vdd vss tgate
xtd_p2 cd_top_p sum_p ph2 ph2b vdd vss tgate
xtd_n1 cd_top_n vb ph1 ph1b vdd vss tgate
xtd_n2 cd_top_n sum_n ph2 ph2b vdd vss tgate

* Integrator reset
* Shorting sum_p to sum_n and out_p to out_n clears the differential charge and keeps the pair biased.
xrs_sum sum_p sum_n rst rstb vdd vss tgate
xrs_out out_p out_n rst rstb vdd vss tgate
.ends

.subckt core vdd vss ibias vref sum_p sum_n vb out_p out_n fb_p fb_n cs_bot_p cs_bot_n cd_bot_p cd_bot_n
+ trim5 trim4 trim3 trim2 trim1 trim0 rst rstb ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db

* Op-amp, trim array and capacitor array
xopamp vdd vss ibias vref sum_p sum_n out_p out_n fb_p fb_n vb rst rstb ph1 ph1b ph2 ph2b opamp
xtrim vdd vss vref vb sum_p sum_n trim5 trim4 trim3 trim2 trim1 trim0 ph1 ph1b ph2 ph2b ph1d ph1db ph2d ph2db trim
xcaps vdd vss vb sum_p sum_n out_p out_n fb_p fb_n cs_bot_p cs_bot_n cd_bot_p cd_bot_n
+ rst rstb ph1 ph1b ph2 ph2b caparray
.ends
