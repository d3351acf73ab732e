v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator} 0 -400 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=inp}
C {ipin.sym} 0 90 0 0 {name=p4 lab=inn}
C {ipin.sym} 0 120 0 0 {name=p5 lab=strobe}
C {opin.sym} 0 150 0 0 {name=p6 lab=bs}

T {Clock buffer} 300 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPK1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l1 lab=strobe}
C {lab_pin.sym} 420 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=clk_n}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNK1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l5 lab=strobe}
C {lab_pin.sym} 420 120 0 1 {name=l6 lab=clk_n}
C {lab_pin.sym} 420 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l8 lab=vss}
T {light load on strobe} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=MPK2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 0 0 0 {name=l9 lab=clk_n}
C {lab_pin.sym} 770 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 770 30 0 1 {name=l11 lab=clk_i}
C {lab_pin.sym} 770 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 150 0 0 {name=MNK2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 150 0 0 {name=l13 lab=clk_n}
C {lab_pin.sym} 770 120 0 1 {name=l14 lab=clk_i}
C {lab_pin.sym} 770 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 770 150 0 1 {name=l16 lab=vss}
T {drives the tail and four precharge gates} 690 230 0 0 0.2 0.2 {}

T {StrongARM latch} 1100 -200 0 0 0.3 0.3 {}
T {resets while strobe is low, decides on its rising edge} 1100 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MRLP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=clk_i}
C {lab_pin.sym} 1220 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l19 lab=lp}
C {lab_pin.sym} 1220 0 0 1 {name=l20 lab=vdd}
T {minimum precharge, resets lp in ns} 1140 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1550 0 0 0 {name=MLPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 0 0 0 {name=l21 lab=ln}
C {lab_pin.sym} 1570 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1570 30 0 1 {name=l23 lab=lp}
C {lab_pin.sym} 1570 0 0 1 {name=l24 lab=vdd}
T {fast regeneration, small load} 1490 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MLPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l25 lab=lp}
C {lab_pin.sym} 1920 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1920 30 0 1 {name=l27 lab=ln}
C {lab_pin.sym} 1920 0 0 1 {name=l28 lab=vdd}
T {matches MLPP} 1840 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 0 0 0 {name=MRLN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 0 0 0 {name=l29 lab=clk_i}
C {lab_pin.sym} 2270 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 2270 30 0 1 {name=l31 lab=ln}
C {lab_pin.sym} 2270 0 0 1 {name=l32 lab=vdd}
T {matches MRLP} 2190 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1550 200 0 0 {name=MLNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1530 200 0 0 {name=l33 lab=ln}
C {lab_pin.sym} 1570 170 0 1 {name=l34 lab=lp}
C {lab_pin.sym} 1570 230 0 1 {name=l35 lab=dp}
C {lab_pin.sym} 1570 200 0 1 {name=l36 lab=vss}
T {fast regeneration, small load} 1490 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MLNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 200 0 0 {name=l37 lab=lp}
C {lab_pin.sym} 1920 170 0 1 {name=l38 lab=ln}
C {lab_pin.sym} 1920 230 0 1 {name=l39 lab=dn}
C {lab_pin.sym} 1920 200 0 1 {name=l40 lab=vss}
T {matches MLNP} 1840 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MRDP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l41 lab=clk_i}
C {lab_pin.sym} 1220 370 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l43 lab=dp}
C {lab_pin.sym} 1220 400 0 1 {name=l44 lab=vdd}
T {resets dp, so no decision is remembered} 1140 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1550 400 0 0 {name=MIP L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1530 400 0 0 {name=l45 lab=inp}
C {lab_pin.sym} 1570 370 0 1 {name=l46 lab=dp}
C {lab_pin.sym} 1570 430 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1570 400 0 1 {name=l48 lab=vss}
T {lvt for headroom at 1.62 V, L for gain} 1490 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 400 0 0 {name=MIN L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1880 400 0 0 {name=l49 lab=inn}
C {lab_pin.sym} 1920 370 0 1 {name=l50 lab=dn}
C {lab_pin.sym} 1920 430 0 1 {name=l51 lab=tail}
C {lab_pin.sym} 1920 400 0 1 {name=l52 lab=vss}
T {matches MIP} 1840 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 400 0 0 {name=MRDN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 400 0 0 {name=l53 lab=clk_i}
C {lab_pin.sym} 2270 370 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 2270 430 0 1 {name=l55 lab=dn}
C {lab_pin.sym} 2270 400 0 1 {name=l56 lab=vdd}
T {matches MRDP} 2190 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1725 600 0 0 {name=MT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1705 600 0 0 {name=l57 lab=clk_i}
C {lab_pin.sym} 1745 570 0 1 {name=l58 lab=tail}
C {lab_pin.sym} 1745 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1745 600 0 1 {name=l60 lab=vss}
T {sets the evaluation current} 1665 650 0 0 0.2 0.2 {}

T {Output buffers and set-reset latch} 2700 -200 0 0 0.3 0.3 {}
T {the latch holds bs from one decision to the next while the StrongARM resets} 2700 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MPBP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l61 lab=lp}
C {lab_pin.sym} 2820 -30 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2820 30 0 1 {name=l63 lab=sp}
C {lab_pin.sym} 2820 0 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 150 0 0 {name=MNBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 150 0 0 {name=l65 lab=lp}
C {lab_pin.sym} 2820 120 0 1 {name=l66 lab=sp}
C {lab_pin.sym} 2820 180 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 2820 150 0 1 {name=l68 lab=vss}
T {minimum, same load on lp and ln} 2740 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 400 0 0 {name=MPBN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 400 0 0 {name=l69 lab=ln}
C {lab_pin.sym} 2820 370 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 2820 430 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 2820 400 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2800 550 0 0 {name=MNBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2780 550 0 0 {name=l73 lab=ln}
C {lab_pin.sym} 2820 520 0 1 {name=l74 lab=sn}
C {lab_pin.sym} 2820 580 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2820 550 0 1 {name=l76 lab=vss}
T {matches the lp buffer} 2740 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 0 0 0 {name=MPBP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3130 0 0 0 {name=l77 lab=sp}
C {lab_pin.sym} 3170 -30 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 3170 30 0 1 {name=l79 lab=set_n}
C {lab_pin.sym} 3170 0 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3150 150 0 0 {name=MNBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3130 150 0 0 {name=l81 lab=sp}
C {lab_pin.sym} 3170 120 0 1 {name=l82 lab=set_n}
C {lab_pin.sym} 3170 180 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 3170 150 0 1 {name=l84 lab=vss}
T {minimum, drives one NAND input} 3090 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3150 400 0 0 {name=MPBN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3130 400 0 0 {name=l85 lab=sn}
C {lab_pin.sym} 3170 370 0 1 {name=l86 lab=vdd}
C {lab_pin.sym} 3170 430 0 1 {name=l87 lab=reset_n}
C {lab_pin.sym} 3170 400 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3150 550 0 0 {name=MNBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3130 550 0 0 {name=l89 lab=sn}
C {lab_pin.sym} 3170 520 0 1 {name=l90 lab=reset_n}
C {lab_pin.sym} 3170 580 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3170 550 0 1 {name=l92 lab=vss}
T {minimum, drives one NAND input} 3090 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3550 0 0 0 {name=MPSQA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3530 0 0 0 {name=l93 lab=set_n}
C {lab_pin.sym} 3570 -30 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} 3570 30 0 1 {name=l95 lab=q}
C {lab_pin.sym} 3570 0 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3850 0 0 0 {name=MPSQB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3830 0 0 0 {name=l97 lab=qb}
C {lab_pin.sym} 3870 -30 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 3870 30 0 1 {name=l99 lab=q}
C {lab_pin.sym} 3870 0 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3550 150 0 0 {name=MNSQA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3530 150 0 0 {name=l101 lab=set_n}
C {lab_pin.sym} 3570 120 0 1 {name=l102 lab=q}
C {lab_pin.sym} 3570 180 0 1 {name=l103 lab=q_sq}
C {lab_pin.sym} 3570 150 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3850 150 0 0 {name=MNSQB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3830 150 0 0 {name=l105 lab=qb}
C {lab_pin.sym} 3870 120 0 1 {name=l106 lab=q_sq}
C {lab_pin.sym} 3870 180 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 3870 150 0 1 {name=l108 lab=vss}
T {n 0.84 um, doubled for the series pair} 3490 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3550 400 0 0 {name=MPSQBA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3530 400 0 0 {name=l109 lab=reset_n}
C {lab_pin.sym} 3570 370 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 3570 430 0 1 {name=l111 lab=qb}
C {lab_pin.sym} 3570 400 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3850 400 0 0 {name=MPSQBB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3830 400 0 0 {name=l113 lab=q}
C {lab_pin.sym} 3870 370 0 1 {name=l114 lab=vdd}
C {lab_pin.sym} 3870 430 0 1 {name=l115 lab=qb}
C {lab_pin.sym} 3870 400 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3550 550 0 0 {name=MNSQBA L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3530 550 0 0 {name=l117 lab=reset_n}
C {lab_pin.sym} 3570 520 0 1 {name=l118 lab=qb}
C {lab_pin.sym} 3570 580 0 1 {name=l119 lab=qb_sqb}
C {lab_pin.sym} 3570 550 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3850 550 0 0 {name=MNSQBB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3830 550 0 0 {name=l121 lab=q}
C {lab_pin.sym} 3870 520 0 1 {name=l122 lab=qb_sqb}
C {lab_pin.sym} 3870 580 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3870 550 0 1 {name=l124 lab=vss}
T {matches the q gate} 3490 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4250 0 0 0 {name=MPO1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4230 0 0 0 {name=l125 lab=qb}
C {lab_pin.sym} 4270 -30 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 4270 30 0 1 {name=l127 lab=bs}
C {lab_pin.sym} 4270 0 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4250 150 0 0 {name=MNO1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4230 150 0 0 {name=l129 lab=qb}
C {lab_pin.sym} 4270 120 0 1 {name=l130 lab=bs}
C {lab_pin.sym} 4270 180 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 4270 150 0 1 {name=l132 lab=vss}
T {bs driver: 30 fF load, sub-ns edges} 4190 230 0 0 0.2 0.2 {}

T {Estimated wire loads} 4650 -200 0 0 0.3 0.3 {}
T {not drawn parasitics: 1 fF on each internal node} 4650 -160 0 0 0.2 0.2 {}
C {capa.sym} 4750 0 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4750 -30 0 0 {name=l133 lab=lp}
C {lab_pin.sym} 4750 30 0 0 {name=l134 lab=vss}
C {capa.sym} 5050 0 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5050 -30 0 0 {name=l135 lab=ln}
C {lab_pin.sym} 5050 30 0 0 {name=l136 lab=vss}
C {capa.sym} 4750 150 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4750 120 0 0 {name=l137 lab=dp}
C {lab_pin.sym} 4750 180 0 0 {name=l138 lab=vss}
C {capa.sym} 5050 150 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5050 120 0 0 {name=l139 lab=dn}
C {lab_pin.sym} 5050 180 0 0 {name=l140 lab=vss}
C {capa.sym} 4750 300 0 0 {name=Cw5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4750 270 0 0 {name=l141 lab=tail}
C {lab_pin.sym} 4750 330 0 0 {name=l142 lab=vss}
C {capa.sym} 5050 300 0 0 {name=Cw6 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5050 270 0 0 {name=l143 lab=clk_i}
C {lab_pin.sym} 5050 330 0 0 {name=l144 lab=vss}
C {capa.sym} 4750 450 0 0 {name=Cw7 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 4750 420 0 0 {name=l145 lab=q}
C {lab_pin.sym} 4750 480 0 0 {name=l146 lab=vss}
C {capa.sym} 5050 450 0 0 {name=Cw8 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 5050 420 0 0 {name=l147 lab=qb}
C {lab_pin.sym} 5050 480 0 0 {name=l148 lab=vss}
