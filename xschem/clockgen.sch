v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase clock generator} 0 -400 0 0 0.6 0.6 {}
T {Instances named [1:2] are drawn once for both phases: index 1 is phase 1, index 2 phase 2.} 0 -330 0 0 0.25 0.25 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=clk}
C {ipin.sym} 0 90 0 0 {name=p4 lab=rst}
C {opin.sym} 0 120 0 0 {name=p5 lab=ph1}
C {opin.sym} 0 150 0 0 {name=p6 lab=ph1b}
C {opin.sym} 0 180 0 0 {name=p7 lab=ph1d}
C {opin.sym} 0 210 0 0 {name=p8 lab=ph1db}
C {opin.sym} 0 240 0 0 {name=p9 lab=ph2}
C {opin.sym} 0 270 0 0 {name=p10 lab=ph2b}
C {opin.sym} 0 300 0 0 {name=p11 lab=ph2d}
C {opin.sym} 0 330 0 0 {name=p12 lab=ph2db}
C {opin.sym} 0 360 0 0 {name=p13 lab=strobe}
C {opin.sym} 0 390 0 0 {name=p14 lab=rst_i}
C {opin.sym} 0 420 0 0 {name=p15 lab=rstb}

T {Clock input} 300 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPCI1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l1 lab=clk}
C {lab_pin.sym} 420 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=clkb_i}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNCI1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l5 lab=clk}
C {lab_pin.sym} 420 120 0 1 {name=l6 lab=clkb_i}
C {lab_pin.sym} 420 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l8 lab=vss}
T {light load on clk} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MPCI2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 0 0 0 {name=l9 lab=clkb_i}
C {lab_pin.sym} 770 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 770 30 0 1 {name=l11 lab=clk_i}
C {lab_pin.sym} 770 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 150 0 0 {name=MNCI2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 150 0 0 {name=l13 lab=clkb_i}
C {lab_pin.sym} 770 120 0 1 {name=l14 lab=clk_i}
C {lab_pin.sym} 770 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 770 150 0 1 {name=l16 lab=vss}
T {drives one NOR input} 690 230 0 0 0.2 0.2 {}

T {Non-overlap NOR gates, one instance a phase} 1100 -200 0 0 0.3 0.3 {}
T {each phase starts only after the other's delayed phase has fallen (fb)} 1100 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPNA[1:2] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=clkb_i,clk_i}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=n1_n1,n2_n2}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MPNB[1:2] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l21 lab=fb2,fb1}
C {lab_pin.sym} 1220 120 0 1 {name=l22 lab=n1_n1,n2_n2}
C {lab_pin.sym} 1220 180 0 1 {name=l23 lab=n[1..2]}
C {lab_pin.sym} 1220 150 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNNA[1:2] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l25 lab=clkb_i,clk_i}
C {lab_pin.sym} 1220 270 0 1 {name=l26 lab=n[1..2]}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1550 300 0 0 {name=MNNB[1:2] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 300 0 0 {name=l29 lab=fb2,fb1}
C {lab_pin.sym} 1570 270 0 1 {name=l30 lab=n[1..2]}
C {lab_pin.sym} 1570 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1570 300 0 1 {name=l32 lab=vss}
T {p 2 um, doubled for the series pair; parallel n 0.5 um} 1140 380 0 0 0.2 0.2 {}

T {Early drivers, one instance a phase} 2000 -200 0 0 0.3 0.3 {}
T {each phase line is a 150 fF load, driven with sub-ns edges} 2000 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MPEA[1:2] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l33 lab=n[1..2]}
C {lab_pin.sym} 2120 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l35 lab=ph[1..2]_a}
C {lab_pin.sym} 2120 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=MNEA[1:2] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 150 0 0 {name=l37 lab=n[1..2]}
C {lab_pin.sym} 2120 120 0 1 {name=l38 lab=ph[1..2]_a}
C {lab_pin.sym} 2120 180 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2120 150 0 1 {name=l40 lab=vss}
T {predriver, fanout 4} 2040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 0 0 0 {name=MPED[1:2] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2430 0 0 0 {name=l41 lab=ph[1..2]_a}
C {lab_pin.sym} 2470 -30 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 2470 30 0 1 {name=l43 lab=ph[1..2]}
C {lab_pin.sym} 2470 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2450 150 0 0 {name=MNED[1:2] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2430 150 0 0 {name=l45 lab=ph[1..2]_a}
C {lab_pin.sym} 2470 120 0 1 {name=l46 lab=ph[1..2]}
C {lab_pin.sym} 2470 180 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2470 150 0 1 {name=l48 lab=vss}
T {ph driver, 150 fF load} 2390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPE1S L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l49 lab=ph1_a}
C {lab_pin.sym} 2820 -30 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=l51 lab=strobe}
C {lab_pin.sym} 2820 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 150 0 0 {name=MNE1S L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 150 0 0 {name=l53 lab=ph1_a}
C {lab_pin.sym} 2820 120 0 1 {name=l54 lab=strobe}
C {lab_pin.sym} 2820 180 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2820 150 0 1 {name=l56 lab=vss}
T {comparator clock, phase 1 only} 2740 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 400 0 0 {name=MPEB1[1:2] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 400 0 0 {name=l57 lab=n[1..2]}
C {lab_pin.sym} 2120 370 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 2120 430 0 1 {name=l59 lab=ph[1..2]b_b1}
C {lab_pin.sym} 2120 400 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 550 0 0 {name=MNEB1[1:2] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 550 0 0 {name=l61 lab=n[1..2]}
C {lab_pin.sym} 2120 520 0 1 {name=l62 lab=ph[1..2]b_b1}
C {lab_pin.sym} 2120 580 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2120 550 0 1 {name=l64 lab=vss}
T {0.84 of the predriver, to keep phb in step with ph} 2040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2450 400 0 0 {name=MPEB2[1:2] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2430 400 0 0 {name=l65 lab=ph[1..2]b_b1}
C {lab_pin.sym} 2470 370 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 2470 430 0 1 {name=l67 lab=ph[1..2]b_b2}
C {lab_pin.sym} 2470 400 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2450 550 0 0 {name=MNEB2[1:2] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2430 550 0 0 {name=l69 lab=ph[1..2]b_b1}
C {lab_pin.sym} 2470 520 0 1 {name=l70 lab=ph[1..2]b_b2}
C {lab_pin.sym} 2470 580 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2470 550 0 1 {name=l72 lab=vss}
T {predriver, fanout 4} 2390 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MPEBD[1:2] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 400 0 0 {name=l73 lab=ph[1..2]b_b2}
C {lab_pin.sym} 2820 370 0 1 {name=l74 lab=vdd}
C {lab_pin.sym} 2820 430 0 1 {name=l75 lab=ph[1..2]b}
C {lab_pin.sym} 2820 400 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 550 0 0 {name=MNEBD[1:2] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 550 0 0 {name=l77 lab=ph[1..2]b_b2}
C {lab_pin.sym} 2820 520 0 1 {name=l78 lab=ph[1..2]b}
C {lab_pin.sym} 2820 580 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2820 550 0 1 {name=l80 lab=vss}
T {phb driver, 150 fF load} 2740 630 0 0 0.2 0.2 {}

T {Phase delay, one instance a phase} 3200 -200 0 0 0.3 0.3 {}
T {L = 1.5 um keeps the delay of ph*d over 1 ns at fast_hot, where 1 um gave 1.0 ns} 3200 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=MPDA[1:2] L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 0 0 0 {name=l81 lab=ph[1..2]}
C {lab_pin.sym} 3320 -30 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} 3320 30 0 1 {name=l83 lab=dl[1..2]_m}
C {lab_pin.sym} 3320 0 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3300 150 0 0 {name=MNDA[1:2] L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3280 150 0 0 {name=l85 lab=ph[1..2]}
C {lab_pin.sym} 3320 120 0 1 {name=l86 lab=dl[1..2]_m}
C {lab_pin.sym} 3320 180 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 3320 150 0 1 {name=l88 lab=vss}
T {long, narrow p and n} 3240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3650 0 0 0 {name=MPDB[1:2] L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3630 0 0 0 {name=l89 lab=dl[1..2]_m}
C {lab_pin.sym} 3670 -30 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 3670 30 0 1 {name=l91 lab=dl[1..2]}
C {lab_pin.sym} 3670 0 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3650 150 0 0 {name=MNDB[1:2] L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3630 150 0 0 {name=l93 lab=dl[1..2]_m}
C {lab_pin.sym} 3670 120 0 1 {name=l94 lab=dl[1..2]}
C {lab_pin.sym} 3670 180 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3670 150 0 1 {name=l96 lab=vss}
T {matches the first stage} 3590 230 0 0 0.2 0.2 {}

T {Delayed drivers, one instance a phase} 4000 -200 0 0 0.3 0.3 {}
T {the same chain as the early drivers, on ph*d and ph*db} 4000 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 0 0 0 {name=MPLA[1:2] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 0 0 0 {name=l97 lab=dl[1..2]}
C {lab_pin.sym} 4120 -30 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 4120 30 0 1 {name=l99 lab=ph[1..2]d_a}
C {lab_pin.sym} 4120 0 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 150 0 0 {name=MNLA[1:2] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 150 0 0 {name=l101 lab=dl[1..2]}
C {lab_pin.sym} 4120 120 0 1 {name=l102 lab=ph[1..2]d_a}
C {lab_pin.sym} 4120 180 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 4120 150 0 1 {name=l104 lab=vss}
T {predriver, fanout 4} 4040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4450 0 0 0 {name=MPLD[1:2] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4430 0 0 0 {name=l105 lab=ph[1..2]d_a}
C {lab_pin.sym} 4470 -30 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 4470 30 0 1 {name=l107 lab=ph[1..2]d}
C {lab_pin.sym} 4470 0 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4450 150 0 0 {name=MNLD[1:2] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4430 150 0 0 {name=l109 lab=ph[1..2]d_a}
C {lab_pin.sym} 4470 120 0 1 {name=l110 lab=ph[1..2]d}
C {lab_pin.sym} 4470 180 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 4470 150 0 1 {name=l112 lab=vss}
T {ph*d driver, 150 fF load} 4390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 400 0 0 {name=MPLB1[1:2] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 400 0 0 {name=l113 lab=dl[1..2]}
C {lab_pin.sym} 4120 370 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 4120 430 0 1 {name=l115 lab=ph[1..2]db_b1}
C {lab_pin.sym} 4120 400 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4100 550 0 0 {name=MNLB1[1:2] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4080 550 0 0 {name=l117 lab=dl[1..2]}
C {lab_pin.sym} 4120 520 0 1 {name=l118 lab=ph[1..2]db_b1}
C {lab_pin.sym} 4120 580 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 4120 550 0 1 {name=l120 lab=vss}
T {0.84 of the predriver, to keep ph*db in step with ph*d} 4040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4450 400 0 0 {name=MPLB2[1:2] L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4430 400 0 0 {name=l121 lab=ph[1..2]db_b1}
C {lab_pin.sym} 4470 370 0 1 {name=l122 lab=vdd}
C {lab_pin.sym} 4470 430 0 1 {name=l123 lab=ph[1..2]db_b2}
C {lab_pin.sym} 4470 400 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4450 550 0 0 {name=MNLB2[1:2] L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4430 550 0 0 {name=l125 lab=ph[1..2]db_b1}
C {lab_pin.sym} 4470 520 0 1 {name=l126 lab=ph[1..2]db_b2}
C {lab_pin.sym} 4470 580 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 4470 550 0 1 {name=l128 lab=vss}
T {predriver, fanout 4} 4390 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 400 0 0 {name=MPLBD[1:2] L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 400 0 0 {name=l129 lab=ph[1..2]db_b2}
C {lab_pin.sym} 4820 370 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 4820 430 0 1 {name=l131 lab=ph[1..2]db}
C {lab_pin.sym} 4820 400 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4800 550 0 0 {name=MNLBD[1:2] L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 550 0 0 {name=l133 lab=ph[1..2]db_b2}
C {lab_pin.sym} 4820 520 0 1 {name=l134 lab=ph[1..2]db}
C {lab_pin.sym} 4820 580 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 4820 550 0 1 {name=l136 lab=vss}
T {ph*db driver, 150 fF load} 4740 630 0 0 0.2 0.2 {}

T {Feedback delay, one instance a phase} 5200 -200 0 0 0.3 0.3 {}
T {L = 2 um sets the gap between phases: 3.2 ns at fast_hot} 5200 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 0 0 0 {name=MPFA[1:2] L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5280 0 0 0 {name=l137 lab=ph[1..2]d}
C {lab_pin.sym} 5320 -30 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 5320 30 0 1 {name=l139 lab=fb[1..2]_m}
C {lab_pin.sym} 5320 0 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5300 150 0 0 {name=MNFA[1:2] L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5280 150 0 0 {name=l141 lab=ph[1..2]d}
C {lab_pin.sym} 5320 120 0 1 {name=l142 lab=fb[1..2]_m}
C {lab_pin.sym} 5320 180 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 5320 150 0 1 {name=l144 lab=vss}
T {long, narrow p and n} 5240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5650 0 0 0 {name=MPFB[1:2] L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5630 0 0 0 {name=l145 lab=fb[1..2]_m}
C {lab_pin.sym} 5670 -30 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 5670 30 0 1 {name=l147 lab=fb[1..2]}
C {lab_pin.sym} 5670 0 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5650 150 0 0 {name=MNFB[1:2] L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5630 150 0 0 {name=l149 lab=fb[1..2]_m}
C {lab_pin.sym} 5670 120 0 1 {name=l150 lab=fb[1..2]}
C {lab_pin.sym} 5670 180 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 5670 150 0 1 {name=l152 lab=vss}
T {matches the first stage} 5590 230 0 0 0.2 0.2 {}

T {Reset buffers} 6000 -200 0 0 0.3 0.3 {}
T {rst_i and rstb each drive about 30 fF of switch gates} 6000 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 0 0 0 {name=MPR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6080 0 0 0 {name=l153 lab=rst}
C {lab_pin.sym} 6120 -30 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 6120 30 0 1 {name=l155 lab=rst_n}
C {lab_pin.sym} 6120 0 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6100 150 0 0 {name=MNR1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6080 150 0 0 {name=l157 lab=rst}
C {lab_pin.sym} 6120 120 0 1 {name=l158 lab=rst_n}
C {lab_pin.sym} 6120 180 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 6120 150 0 1 {name=l160 lab=vss}
T {small input load} 6040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6450 0 0 0 {name=MPR2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6430 0 0 0 {name=l161 lab=rst_n}
C {lab_pin.sym} 6470 -30 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 6470 30 0 1 {name=l163 lab=rst_i}
C {lab_pin.sym} 6470 0 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6450 150 0 0 {name=MNR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6430 150 0 0 {name=l165 lab=rst_n}
C {lab_pin.sym} 6470 120 0 1 {name=l166 lab=rst_i}
C {lab_pin.sym} 6470 180 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 6470 150 0 1 {name=l168 lab=vss}
T {rst_i driver} 6390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6100 400 0 0 {name=MPR3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6080 400 0 0 {name=l169 lab=rst_n}
C {lab_pin.sym} 6120 370 0 1 {name=l170 lab=vdd}
C {lab_pin.sym} 6120 430 0 1 {name=l171 lab=rst_p}
C {lab_pin.sym} 6120 400 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6100 550 0 0 {name=MNR3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6080 550 0 0 {name=l173 lab=rst_n}
C {lab_pin.sym} 6120 520 0 1 {name=l174 lab=rst_p}
C {lab_pin.sym} 6120 580 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 6120 550 0 1 {name=l176 lab=vss}
T {minimum, so rstb keeps in step with rst_i} 6040 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6450 400 0 0 {name=MPR4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6430 400 0 0 {name=l177 lab=rst_p}
C {lab_pin.sym} 6470 370 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 6470 430 0 1 {name=l179 lab=rstb}
C {lab_pin.sym} 6470 400 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6450 550 0 0 {name=MNR4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6430 550 0 0 {name=l181 lab=rst_p}
C {lab_pin.sym} 6470 520 0 1 {name=l182 lab=rstb}
C {lab_pin.sym} 6470 580 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 6470 550 0 1 {name=l184 lab=vss}
T {rstb driver} 6390 630 0 0 0.2 0.2 {}

T {Estimated wire loads} 6800 -200 0 0 0.3 0.3 {}
T {not drawn parasitics: 2 fF on each internal clock line} 6800 -160 0 0 0.2 0.2 {}
C {capa.sym} 6900 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6900 -30 0 0 {name=l185 lab=clk_i}
C {lab_pin.sym} 6900 30 0 0 {name=l186 lab=vss}
C {capa.sym} 7200 0 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 7200 -30 0 0 {name=l187 lab=clkb_i}
C {lab_pin.sym} 7200 30 0 0 {name=l188 lab=vss}
C {capa.sym} 6900 150 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6900 120 0 0 {name=l189 lab=n1}
C {lab_pin.sym} 6900 180 0 0 {name=l190 lab=vss}
C {capa.sym} 7200 150 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 7200 120 0 0 {name=l191 lab=n2}
C {lab_pin.sym} 7200 180 0 0 {name=l192 lab=vss}
C {capa.sym} 6900 300 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6900 270 0 0 {name=l193 lab=dl1}
C {lab_pin.sym} 6900 330 0 0 {name=l194 lab=vss}
C {capa.sym} 7200 300 0 0 {name=Cw6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 7200 270 0 0 {name=l195 lab=dl2}
C {lab_pin.sym} 7200 330 0 0 {name=l196 lab=vss}
C {capa.sym} 6900 450 0 0 {name=Cw7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6900 420 0 0 {name=l197 lab=fb1}
C {lab_pin.sym} 6900 480 0 0 {name=l198 lab=vss}
C {capa.sym} 7200 450 0 0 {name=Cw8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 7200 420 0 0 {name=l199 lab=fb2}
C {lab_pin.sym} 7200 480 0 0 {name=l200 lab=vss}
C {capa.sym} 6900 600 0 0 {name=Cw9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 6900 570 0 0 {name=l201 lab=ph1_a}
C {lab_pin.sym} 6900 630 0 0 {name=l202 lab=vss}
C {capa.sym} 7200 600 0 0 {name=Cw10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 7200 570 0 0 {name=l203 lab=ph2_a}
C {lab_pin.sym} 7200 630 0 0 {name=l204 lab=vss}
