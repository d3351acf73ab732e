v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Sampling capacitor bottom-plate switches} 0 -400 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=vin_p}
C {ipin.sym} 0 90 0 0 {name=p4 lab=vin_n}
C {iopin.sym} 0 120 0 0 {name=p5 lab=cs_bot_p}
C {iopin.sym} 0 150 0 0 {name=p6 lab=cs_bot_n}
C {ipin.sym} 0 180 0 0 {name=p7 lab=short}
C {ipin.sym} 0 210 0 0 {name=p8 lab=ph1d}
C {ipin.sym} 0 240 0 0 {name=p9 lab=ph1db}
C {ipin.sym} 0 270 0 0 {name=p10 lab=ph2d}
C {ipin.sym} 0 300 0 0 {name=p11 lab=ph2db}

T {Switch control} 300 -200 0 0 0.3 0.3 {}
T {in_on = ph1d and not short and not sh_on} 300 -160 0 0 0.2 0.2 {}
T {sh_on = ph2d or (short and input open); each switch waits for the other to open} 300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPAIN L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l1 lab=ph1db}
C {lab_pin.sym} 420 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=in_on_s1}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MPBIN L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l5 lab=short}
C {lab_pin.sym} 720 -30 0 1 {name=l6 lab=in_on_s1}
C {lab_pin.sym} 720 30 0 1 {name=l7 lab=in_on_s2}
C {lab_pin.sym} 720 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPCIN L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l9 lab=sh_on}
C {lab_pin.sym} 1020 -30 0 1 {name=l10 lab=in_on_s2}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=in_on}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNAIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l13 lab=ph1db}
C {lab_pin.sym} 420 120 0 1 {name=l14 lab=in_on}
C {lab_pin.sym} 420 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MNBIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 150 0 0 {name=l17 lab=short}
C {lab_pin.sym} 720 120 0 1 {name=l18 lab=in_on}
C {lab_pin.sym} 720 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 720 150 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MNCIN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l21 lab=sh_on}
C {lab_pin.sym} 1020 120 0 1 {name=l22 lab=in_on}
C {lab_pin.sym} 1020 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1020 150 0 1 {name=l24 lab=vss}
T {in_on: three-stack pull-up of 1.5 um drives the two input nfet gates, minimum pull-downs} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MPINB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l25 lab=in_on}
C {lab_pin.sym} 1420 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l27 lab=in_off}
C {lab_pin.sym} 1420 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=MNINB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 150 0 0 {name=l29 lab=in_on}
C {lab_pin.sym} 1420 120 0 1 {name=l30 lab=in_off}
C {lab_pin.sym} 1420 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1420 150 0 1 {name=l32 lab=vss}
T {in_off: 1 and 2 um drive the two input pfet gates, 40 fF} 1340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MPAHOLD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l33 lab=short}
C {lab_pin.sym} 420 370 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l35 lab=sh_hold}
C {lab_pin.sym} 420 400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MPBHOLD L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l37 lab=in_off}
C {lab_pin.sym} 720 370 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 720 430 0 1 {name=l39 lab=sh_hold}
C {lab_pin.sym} 720 400 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=MNAHOLD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 550 0 0 {name=l41 lab=short}
C {lab_pin.sym} 420 520 0 1 {name=l42 lab=sh_hold}
C {lab_pin.sym} 420 580 0 1 {name=l43 lab=sh_hold_s}
C {lab_pin.sym} 420 550 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 550 0 0 {name=MNBHOLD L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 550 0 0 {name=l45 lab=in_off}
C {lab_pin.sym} 720 520 0 1 {name=l46 lab=sh_hold_s}
C {lab_pin.sym} 720 580 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 550 0 1 {name=l48 lab=vss}
T {sh_hold: minimum gate, one input of the short's NAND} 340 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPASH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l49 lab=ph2db}
C {lab_pin.sym} 1020 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1020 430 0 1 {name=l51 lab=sh_on}
C {lab_pin.sym} 1020 400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MPBSH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l53 lab=sh_hold}
C {lab_pin.sym} 1320 370 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1320 430 0 1 {name=l55 lab=sh_on}
C {lab_pin.sym} 1320 400 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 550 0 0 {name=MNASH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l57 lab=ph2db}
C {lab_pin.sym} 1020 520 0 1 {name=l58 lab=sh_on}
C {lab_pin.sym} 1020 580 0 1 {name=l59 lab=sh_on_s}
C {lab_pin.sym} 1020 550 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 550 0 0 {name=MNBSH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l61 lab=sh_hold}
C {lab_pin.sym} 1320 520 0 1 {name=l62 lab=sh_on_s}
C {lab_pin.sym} 1320 580 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1320 550 0 1 {name=l64 lab=vss}
T {sh_on: 1 um throughout, drives one nfet gate of the short} 940 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 400 0 0 {name=MPSHB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=l65 lab=sh_on}
C {lab_pin.sym} 1720 370 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 1720 430 0 1 {name=l67 lab=sh_off}
C {lab_pin.sym} 1720 400 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 550 0 0 {name=MNSHB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 550 0 0 {name=l69 lab=sh_on}
C {lab_pin.sym} 1720 520 0 1 {name=l70 lab=sh_off}
C {lab_pin.sym} 1720 580 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1720 550 0 1 {name=l72 lab=vss}
T {sh_off: 0.84 and 1.68 um drive one pfet gate, 20 fF} 1640 630 0 0 0.2 0.2 {}

T {Switches} 2200 -200 0 0 0.3 0.3 {}
T {lvt gates: under 5 kOhm from 0.3 to 1.5 V at ss, 1.62 V, -40 C (3.9 kOhm worst)} 2200 -160 0 0 0.2 0.2 {}
T {n 5 / 0.15 and p 6 / 0.35 (the lvt minimum length), from a width sweep} 2200 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 0 0 0 {name=MNINP L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 0 0 0 {name=l73 lab=in_on}
C {lab_pin.sym} 2320 -30 0 1 {name=l74 lab=vin_p}
C {lab_pin.sym} 2320 30 0 1 {name=l75 lab=cs_bot_p}
C {lab_pin.sym} 2320 0 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 150 0 0 {name=MPINP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2280 150 0 0 {name=l77 lab=in_off}
C {lab_pin.sym} 2320 120 0 1 {name=l78 lab=vin_p}
C {lab_pin.sym} 2320 180 0 1 {name=l79 lab=cs_bot_p}
C {lab_pin.sym} 2320 150 0 1 {name=l80 lab=vdd}
T {input to Cs, side p} 2240 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2650 0 0 0 {name=MNINN L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2630 0 0 0 {name=l81 lab=in_on}
C {lab_pin.sym} 2670 -30 0 1 {name=l82 lab=vin_n}
C {lab_pin.sym} 2670 30 0 1 {name=l83 lab=cs_bot_n}
C {lab_pin.sym} 2670 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2650 150 0 0 {name=MPINN L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2630 150 0 0 {name=l85 lab=in_off}
C {lab_pin.sym} 2670 120 0 1 {name=l86 lab=vin_n}
C {lab_pin.sym} 2670 180 0 1 {name=l87 lab=cs_bot_n}
C {lab_pin.sym} 2670 150 0 1 {name=l88 lab=vdd}
T {input to Cs, side n} 2590 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MNSH L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l89 lab=sh_on}
C {lab_pin.sym} 3020 -30 0 1 {name=l90 lab=cs_bot_p}
C {lab_pin.sym} 3020 30 0 1 {name=l91 lab=cs_bot_n}
C {lab_pin.sym} 3020 0 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 150 0 0 {name=MPSH L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2980 150 0 0 {name=l93 lab=sh_off}
C {lab_pin.sym} 3020 120 0 1 {name=l94 lab=cs_bot_p}
C {lab_pin.sym} 3020 180 0 1 {name=l95 lab=cs_bot_n}
C {lab_pin.sym} 3020 150 0 1 {name=l96 lab=vdd}
T {bottom-plate short} 2940 230 0 0 0.2 0.2 {}

T {Estimated wire loads} 3400 -200 0 0 0.3 0.3 {}
T {not drawn parasitics: 5 fF on each bottom plate, 2 fF on each gate line} 3400 -160 0 0 0.2 0.2 {}
C {capa.sym} 3500 0 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 -30 0 0 {name=l97 lab=cs_bot_p}
C {lab_pin.sym} 3500 30 0 0 {name=l98 lab=vss}
C {capa.sym} 3800 0 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 -30 0 0 {name=l99 lab=cs_bot_n}
C {lab_pin.sym} 3800 30 0 0 {name=l100 lab=vss}
C {capa.sym} 3500 150 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 120 0 0 {name=l101 lab=in_on}
C {lab_pin.sym} 3500 180 0 0 {name=l102 lab=vss}
C {capa.sym} 3800 150 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 120 0 0 {name=l103 lab=in_off}
C {lab_pin.sym} 3800 180 0 0 {name=l104 lab=vss}
C {capa.sym} 3500 300 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 270 0 0 {name=l105 lab=sh_on}
C {lab_pin.sym} 3500 330 0 0 {name=l106 lab=vss}
C {capa.sym} 3800 300 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 270 0 0 {name=l107 lab=sh_off}
C {lab_pin.sym} 3800 330 0 0 {name=l108 lab=vss}
