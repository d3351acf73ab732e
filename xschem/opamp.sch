v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quasi-floating-gate op-amp} 0 -2100 0 0 0.6 0.6 {}
C {iopin.sym} -600 -1900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -1860 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -1820 0 0 {name=p3 lab=ibias}
C {ipin.sym} -600 -1780 0 0 {name=p4 lab=vref}
C {iopin.sym} -600 -1740 0 0 {name=p5 lab=sum_p}
C {iopin.sym} -600 -1700 0 0 {name=p6 lab=sum_n}
C {opin.sym} -600 -1660 0 0 {name=p7 lab=out_p}
C {opin.sym} -600 -1620 0 0 {name=p8 lab=out_n}
C {ipin.sym} -600 -1580 0 0 {name=p9 lab=fb_p}
C {ipin.sym} -600 -1540 0 0 {name=p10 lab=fb_n}
C {opin.sym} -600 -1500 0 0 {name=p11 lab=vb}
C {ipin.sym} -600 -1460 0 0 {name=p12 lab=rst}
C {ipin.sym} -600 -1420 0 0 {name=p13 lab=rstb}
C {ipin.sym} -600 -1380 0 0 {name=p14 lab=ph1}
C {ipin.sym} -600 -1340 0 0 {name=p15 lab=ph1b}
C {ipin.sym} -600 -1300 0 0 {name=p16 lab=ph2}
C {ipin.sym} -600 -1260 0 0 {name=p17 lab=ph2b}

T {Bias mirrors, unit fingers of 1 um} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {ibias diode, 2.5 uA a finger} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB1 L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {10 uA to the PMOS master} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MVB L=2 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=vb}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {10 uA replica sink, long for 0.5 V headroom} 430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MCTA1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 lab=tail_a}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 620 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l16 lab=vss}
T {2.5 uA, half of a sense pair's tail} 630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MCTA2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l513 lab=tail_a}
C {lab_pin.sym} 580 150 0 0 {name=l514 lab=ibias}
C {lab_pin.sym} 620 180 0 1 {name=l515 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l516 lab=vss}
T {matches the other tail} 630 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MCTB1 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=tail_b}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=vss}
T {2.5 uA, half of a sense pair's tail} 830 40 0 0 0.2 0.2 {}

T {First-stage loads, a quarter set by the CMFB} 1000 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MCTB2 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l517 lab=tail_b}
C {lab_pin.sym} 780 150 0 0 {name=l518 lab=ibias}
C {lab_pin.sym} 820 180 0 1 {name=l519 lab=vss}
C {lab_pin.sym} 820 150 0 1 {name=l520 lab=vss}
T {matches the other tail} 830 190 0 0 0.2 0.2 {}

T {First-stage loads} 1000 50 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MLCP L=4.29 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l29 lab=d_p}
C {lab_pin.sym} 1380 0 0 0 {name=l30 lab=vcmfb}
C {lab_pin.sym} 1420 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l32 lab=vss}
T {controlled quarter of the load, 10 uA; long, so its noise falls against the pair} 1430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MLCN L=4.29 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l33 lab=d_n}
C {lab_pin.sym} 1580 0 0 0 {name=l34 lab=vcmfb}
C {lab_pin.sym} 1620 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l36 lab=vss}
T {matches MLCP} 1630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MNCD L=4.29 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l37 lab=vcmfb}
C {lab_pin.sym} 1780 0 0 0 {name=l38 lab=vcmfb}
C {lab_pin.sym} 1820 30 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l40 lab=vss}
T {CMFB diode, matches MLCP; L=4.29 keeps the two-finger load as wide as the four-finger bias devices} 1830 40 0 0 0.2 0.2 {}

T {Second stage} 2000 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M2P L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l41 lab=out_p}
C {lab_pin.sym} 1980 0 0 0 {name=l42 lab=d_n}
C {lab_pin.sym} 2020 30 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l44 lab=vss}
T {gm 0.5 mS at 40 uA puts the output pole past 80 MHz} 2030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M2N L=1 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l45 lab=out_n}
C {lab_pin.sym} 2180 0 0 0 {name=l46 lab=d_p}
C {lab_pin.sym} 2220 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=l48 lab=vss}
T {matches M2P} 2230 40 0 0 0.2 0.2 {}

T {PMOS sources, unit fingers of 5 um} 0 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPB0 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l50 lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l51 lab=vbp}
C {lab_pin.sym} 20 -300 0 1 {name=l52 lab=vdd}
T {PMOS master, 10 uA, weak inversion} 30 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MT L=1 W=160 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 220 -270 0 1 {name=l55 lab=tail}
C {lab_pin.sym} 220 -300 0 1 {name=l56 lab=vdd}
T {80 uA tail, eight times the master; wide so that it saturates within the 0.25 V it is given} 230 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2P L=1 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 380 -300 0 0 {name=l58 lab=vbp}
C {lab_pin.sym} 420 -270 0 1 {name=l59 lab=out_p}
C {lab_pin.sym} 420 -300 0 1 {name=l60 lab=vdd}
T {40 uA output source, saturated up to 1.4 V out at 1.62 V} 430 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MP2N L=1 W=80 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 580 -300 0 0 {name=l62 lab=vbp}
C {lab_pin.sym} 620 -270 0 1 {name=l63 lab=out_n}
C {lab_pin.sym} 620 -300 0 1 {name=l64 lab=vdd}
T {matches MP2P} 630 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -300 0 0 {name=MPCS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l66 lab=cm_sense}
C {lab_pin.sym} 820 -270 0 1 {name=l67 lab=cm_sense}
C {lab_pin.sym} 820 -300 0 1 {name=l68 lab=vdd}
T {lvt load keeps the sense pair saturated at slow_cold} 830 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -300 0 0 {name=MPCR L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l70 lab=cm_ref}
C {lab_pin.sym} 1020 -270 0 1 {name=l71 lab=cm_ref}
C {lab_pin.sym} 1020 -300 0 1 {name=l72 lab=vdd}
T {load of the reference halves} 1030 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -300 0 0 {name=MPCM L=1 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l74 lab=cm_ref}
C {lab_pin.sym} 1220 -270 0 1 {name=l75 lab=vcmfb}
C {lab_pin.sym} 1220 -300 0 1 {name=l76 lab=vdd}
T {twice MPCR: 10 uA at balance; L=1 keeps the mirror pole above 30 MHz} 1230 -260 0 0 0.2 0.2 {}

T {Floating-gate pair and vb replica} 0 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -600 0 0 {name=M1 L=1.25 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l77 lab=tail}
C {lab_pin.sym} -20 -600 0 0 {name=l78 lab=sum_p}
C {lab_pin.sym} 20 -570 0 1 {name=l79 lab=d_p}
C {lab_pin.sym} 20 -600 0 1 {name=l80 lab=tail}
T {120 um2 for offset; 5 uA a finger keeps 40 uA in moderate inversion for gm; lvt leaves vb above 0.6 V at slow_cold} 30 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -600 0 0 {name=M2 L=1.25 W=96 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l81 lab=tail}
C {lab_pin.sym} 180 -600 0 0 {name=l82 lab=sum_n}
C {lab_pin.sym} 220 -570 0 1 {name=l83 lab=d_n}
C {lab_pin.sym} 220 -600 0 1 {name=l84 lab=tail}
T {matches M1} 230 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -600 0 0 {name=MREP L=1.25 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -630 0 1 {name=l85 lab=replica}
C {lab_pin.sym} 380 -600 0 0 {name=l86 lab=vb}
C {lab_pin.sym} 420 -570 0 1 {name=l87 lab=vb}
C {lab_pin.sym} 420 -600 0 1 {name=l88 lab=replica}
T {two fingers of M1 at 10 uA, the pair density, so vb is the gate level that the pair needs} 430 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -600 0 0 {name=RHD L=52 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -630 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 600 -570 0 1 {name=l90 lab=replica}
C {lab_pin.sym} 580 -600 0 0 {name=l91 lab=vss}
T {25 kOhm at 10 uA stands for the tail's 0.25 V} 620 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -600 0 0 {name=CVB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -630 0 1 {name=l92 lab=vb}
C {lab_pin.sym} 800 -570 0 1 {name=l93 lab=vss}
T {0.8 pF holds vb while the top plates reset} 820 -560 0 0 0.2 0.2 {}

T {Common-mode sense of the averaged outputs against vref} 0 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -900 0 0 {name=MCA1 L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l94 lab=cm_sense}
C {lab_pin.sym} -20 -900 0 0 {name=l95 lab=vcms}
C {lab_pin.sym} 20 -870 0 1 {name=l96 lab=tail_a}
C {lab_pin.sym} 20 -900 0 1 {name=l97 lab=vss}
T {lvt, long and wide: the sense tail keeps 0.3 V at ss, 125 C} 30 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -900 0 0 {name=MCA2 L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=l98 lab=cm_ref}
C {lab_pin.sym} 180 -900 0 0 {name=l99 lab=vref}
C {lab_pin.sym} 220 -870 0 1 {name=l100 lab=tail_a}
C {lab_pin.sym} 220 -900 0 1 {name=l101 lab=vss}
T {matches MCA1} 230 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -900 0 0 {name=MCB1 L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=l102 lab=cm_sense}
C {lab_pin.sym} 380 -900 0 0 {name=l103 lab=vcms}
C {lab_pin.sym} 420 -870 0 1 {name=l104 lab=tail_b}
C {lab_pin.sym} 420 -900 0 1 {name=l105 lab=vss}
T {matches MCA1} 430 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -900 0 0 {name=MCB2 L=4 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -930 0 1 {name=l106 lab=cm_ref}
C {lab_pin.sym} 580 -900 0 0 {name=l107 lab=vref}
C {lab_pin.sym} 620 -870 0 1 {name=l108 lab=tail_b}
C {lab_pin.sym} 620 -900 0 1 {name=l109 lab=vss}
T {matches MCA1} 630 -860 0 0 0.2 0.2 {}



T {Miller compensation with nulling resistors} 0 -1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -1200 0 0 {name=RZP L=14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -1230 0 1 {name=l110 lab=out_p}
C {lab_pin.sym} 0 -1170 0 1 {name=l111 lab=zero_p}
C {lab_pin.sym} -20 -1200 0 0 {name=l112 lab=vss}
T {about 3.5 kOhm moves the zero into the left half plane} 20 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -1200 0 0 {name=CCP model=cap_mim_m3_1 W=26 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -1230 0 1 {name=l113 lab=d_n}
C {lab_pin.sym} 200 -1170 0 1 {name=l114 lab=zero_p}
T {1.6 pF: 13 MHz crossover at ss, 125 C and a lower noise band; bottom plate on the resistor side} 220 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 -1200 0 0 {name=RZN L=14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -1230 0 1 {name=l115 lab=out_n}
C {lab_pin.sym} 400 -1170 0 1 {name=l116 lab=zero_n}
C {lab_pin.sym} 380 -1200 0 0 {name=l117 lab=vss}
T {matches RZP} 420 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -1200 0 0 {name=CCN model=cap_mim_m3_1 W=26 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -1230 0 1 {name=l118 lab=d_p}
C {lab_pin.sym} 600 -1170 0 1 {name=l119 lab=zero_n}
T {matches CCP} 620 -1160 0 0 0.2 0.2 {}

T {First-stage reset} 1000 -1300 0 0 0.3 0.3 {}
T {Shorting d_p to d_n in reset stops the open-loop first stage from driving current through the output short.} 1000 -1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -1200 0 0 {name=MRN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -1230 0 1 {name=l152 lab=d_p}
C {lab_pin.sym} 980 -1200 0 0 {name=l153 lab=rst}
C {lab_pin.sym} 1020 -1170 0 1 {name=l154 lab=d_n}
C {lab_pin.sym} 1020 -1200 0 1 {name=l155 lab=vss}
T {small: only holds the first stage's offset current} 1030 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -1200 0 0 {name=MRP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -1230 0 1 {name=l156 lab=d_p}
C {lab_pin.sym} 1180 -1200 0 0 {name=l157 lab=rstb}
C {lab_pin.sym} 1220 -1170 0 1 {name=l158 lab=d_n}
C {lab_pin.sym} 1220 -1200 0 1 {name=l159 lab=vdd}
T {PMOS half balances the injected charge} 1230 -1160 0 0 0.2 0.2 {}

T {Pseudo-resistors from the gates to vb} 0 -1600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -1500 0 0 {name=MPRPA L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -1530 0 1 {name=l120 lab=sum_p}
C {lab_pin.sym} -20 -1500 0 0 {name=l121 lab=sum_p}
C {lab_pin.sym} 20 -1470 0 1 {name=l122 lab=pseudo_p}
C {lab_pin.sym} 20 -1500 0 1 {name=l123 lab=sum_p}
T {gate tied to source: off, so tera-ohms near zero bias; long for low leakage when hot} 30 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -1500 0 0 {name=MPRPB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -1530 0 1 {name=l124 lab=vb}
C {lab_pin.sym} 180 -1500 0 0 {name=l125 lab=vb}
C {lab_pin.sym} 220 -1470 0 1 {name=l126 lab=pseudo_p}
C {lab_pin.sym} 220 -1500 0 1 {name=l127 lab=vb}
T {back to back with MPRPA, so either polarity sees one off device} 230 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -1500 0 0 {name=MPRNA L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -1530 0 1 {name=l128 lab=sum_n}
C {lab_pin.sym} 380 -1500 0 0 {name=l129 lab=sum_n}
C {lab_pin.sym} 420 -1470 0 1 {name=l130 lab=pseudo_n}
C {lab_pin.sym} 420 -1500 0 1 {name=l131 lab=sum_n}
T {matches MPRPA} 430 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1500 0 0 {name=MPRNB L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -1530 0 1 {name=l132 lab=vb}
C {lab_pin.sym} 580 -1500 0 0 {name=l133 lab=vb}
C {lab_pin.sym} 620 -1470 0 1 {name=l134 lab=pseudo_n}
C {lab_pin.sym} 620 -1500 0 1 {name=l135 lab=vb}
T {matches MPRPB} 630 -1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MLFP L=4.29 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 120 0 1 {name=l1001 lab=d_p}
C {lab_pin.sym} 1380 150 0 0 {name=l1002 lab=vbn}
C {lab_pin.sym} 1420 180 0 1 {name=l1003 lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l1004 lab=vss}
T {fixed three quarters, 30 uA, so the CMFB crossover stays near 6 MHz} 1430 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MLFN L=4.29 W=6 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 120 0 1 {name=l1005 lab=d_n}
C {lab_pin.sym} 1580 150 0 0 {name=l1006 lab=vbn}
C {lab_pin.sym} 1620 180 0 1 {name=l1007 lab=vss}
C {lab_pin.sym} 1620 150 0 1 {name=l1008 lab=vss}
T {matches MLFP} 1630 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=MNB L=4.29 W=2 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 120 0 1 {name=l1009 lab=vbn}
C {lab_pin.sym} 1780 150 0 0 {name=l1010 lab=vbn}
C {lab_pin.sym} 1820 180 0 1 {name=l1011 lab=vss}
C {lab_pin.sym} 1820 150 0 1 {name=l1012 lab=vss}
T {fixed-load diode, 10 uA in the load fingers} 1830 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=MPB2 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l1013 lab=vdd}
C {lab_pin.sym} 1380 -300 0 0 {name=l1014 lab=vbp}
C {lab_pin.sym} 1420 -270 0 1 {name=l1015 lab=vbn}
C {lab_pin.sym} 1420 -300 0 1 {name=l1016 lab=vdd}
T {10 uA to the fixed-load diode} 1430 -260 0 0 0.2 0.2 {}
T {Switched-capacitor common-mode sense} 800 -1000 0 0 0.3 0.3 {}
T {vcms follows the outputs through CSP and CSN; CRP and CRN, emptied at vref in phase 2, share their charge in phase 1 and pull the average back, with no static current} 800 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -900 0 0 {name=CSP model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -930 0 1 {name=l1017 lab=vcms}
C {lab_pin.sym} 800 -870 0 1 {name=l1018 lab=fb_p}
T {1.2 pF: holds vcms against the sense gates, and its load lowers the output stage noise} 820 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -900 0 0 {name=CSN model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -930 0 1 {name=l1019 lab=vcms}
C {lab_pin.sym} 1000 -870 0 1 {name=l1020 lab=fb_n}
T {matches CSP} 1020 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -900 0 0 {name=CRP model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -930 0 1 {name=l1021 lab=cr_b}
C {lab_pin.sym} 1200 -870 0 1 {name=l1022 lab=cr_a_p}
T {0.47 pF: a third of an error goes each cycle} 1220 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -900 0 0 {name=CRN model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -930 0 1 {name=l1023 lab=cr_b}
C {lab_pin.sym} 1400 -870 0 1 {name=l1024 lab=cr_a_n}
T {matches CRP} 1420 -860 0 0 0.2 0.2 {}
T {Common-mode sense switches, low threshold for the mid-rail levels} 0 -1900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -1800 0 0 {name=MSAPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -1830 0 1 {name=l1025 lab=cr_a_p}
C {lab_pin.sym} -20 -1800 0 0 {name=l1026 lab=ph1}
C {lab_pin.sym} 20 -1770 0 1 {name=l1027 lab=fb_p}
C {lab_pin.sym} 20 -1800 0 1 {name=l1028 lab=vss}
T {joins CRP to out_p in phase 1; small, the caps take microseconds} 30 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -1800 0 0 {name=MSAPP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -1830 0 1 {name=l1029 lab=cr_a_p}
C {lab_pin.sym} 180 -1800 0 0 {name=l1030 lab=ph1b}
C {lab_pin.sym} 220 -1770 0 1 {name=l1031 lab=fb_p}
C {lab_pin.sym} 220 -1800 0 1 {name=l1032 lab=vdd}
T {PMOS half} 230 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -1800 0 0 {name=MSANN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -1830 0 1 {name=l1033 lab=cr_a_n}
C {lab_pin.sym} 380 -1800 0 0 {name=l1034 lab=ph1}
C {lab_pin.sym} 420 -1770 0 1 {name=l1035 lab=fb_n}
C {lab_pin.sym} 420 -1800 0 1 {name=l1036 lab=vss}
T {joins CRN to out_n} 430 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -1800 0 0 {name=MSANP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -1830 0 1 {name=l1037 lab=cr_a_n}
C {lab_pin.sym} 580 -1800 0 0 {name=l1038 lab=ph1b}
C {lab_pin.sym} 620 -1770 0 1 {name=l1039 lab=fb_n}
C {lab_pin.sym} 620 -1800 0 1 {name=l1040 lab=vdd}
T {PMOS half} 630 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -1800 0 0 {name=MSBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -1830 0 1 {name=l1041 lab=cr_b}
C {lab_pin.sym} 780 -1800 0 0 {name=l1042 lab=ph1}
C {lab_pin.sym} 820 -1770 0 1 {name=l1043 lab=vcms}
C {lab_pin.sym} 820 -1800 0 1 {name=l1044 lab=vss}
T {joins both to vcms} 830 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1800 0 0 {name=MSBP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -1830 0 1 {name=l1045 lab=cr_b}
C {lab_pin.sym} 980 -1800 0 0 {name=l1046 lab=ph1b}
C {lab_pin.sym} 1020 -1770 0 1 {name=l1047 lab=vcms}
C {lab_pin.sym} 1020 -1800 0 1 {name=l1048 lab=vdd}
T {PMOS half} 1030 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -1800 0 0 {name=MRAPN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -1830 0 1 {name=l1049 lab=cr_a_p}
C {lab_pin.sym} 1180 -1800 0 0 {name=l1050 lab=ph2}
C {lab_pin.sym} 1220 -1770 0 1 {name=l1051 lab=vref}
C {lab_pin.sym} 1220 -1800 0 1 {name=l1052 lab=vss}
T {empties CRP at vref in phase 2} 1230 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -1800 0 0 {name=MRAPP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -1830 0 1 {name=l1053 lab=cr_a_p}
C {lab_pin.sym} 1380 -1800 0 0 {name=l1054 lab=ph2b}
C {lab_pin.sym} 1420 -1770 0 1 {name=l1055 lab=vref}
C {lab_pin.sym} 1420 -1800 0 1 {name=l1056 lab=vdd}
T {PMOS half} 1430 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -1800 0 0 {name=MRANN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -1830 0 1 {name=l1057 lab=cr_a_n}
C {lab_pin.sym} 1580 -1800 0 0 {name=l1058 lab=ph2}
C {lab_pin.sym} 1620 -1770 0 1 {name=l1059 lab=vref}
C {lab_pin.sym} 1620 -1800 0 1 {name=l1060 lab=vss}
T {empties CRN} 1630 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -1800 0 0 {name=MRANP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -1830 0 1 {name=l1061 lab=cr_a_n}
C {lab_pin.sym} 1780 -1800 0 0 {name=l1062 lab=ph2b}
C {lab_pin.sym} 1820 -1770 0 1 {name=l1063 lab=vref}
C {lab_pin.sym} 1820 -1800 0 1 {name=l1064 lab=vdd}
T {PMOS half} 1830 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -1800 0 0 {name=MRBN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -1830 0 1 {name=l1065 lab=cr_b}
C {lab_pin.sym} 1980 -1800 0 0 {name=l1066 lab=ph2}
C {lab_pin.sym} 2020 -1770 0 1 {name=l1067 lab=vref}
C {lab_pin.sym} 2020 -1800 0 1 {name=l1068 lab=vss}
T {returns the shared plate to vref} 2030 -1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -1800 0 0 {name=MRBP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2220 -1830 0 1 {name=l1069 lab=cr_b}
C {lab_pin.sym} 2180 -1800 0 0 {name=l1070 lab=ph2b}
C {lab_pin.sym} 2220 -1770 0 1 {name=l1071 lab=vref}
C {lab_pin.sym} 2220 -1800 0 1 {name=l1072 lab=vdd}
T {PMOS half} 2230 -1760 0 0 0.2 0.2 {}
