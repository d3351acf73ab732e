v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback DAC bottom-plate switches} 0 -400 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=vref}
C {ipin.sym} 0 90 0 0 {name=p4 lab=bit}
C {iopin.sym} 0 120 0 0 {name=p5 lab=cd_bot_p}
C {iopin.sym} 0 150 0 0 {name=p6 lab=cd_bot_n}
C {ipin.sym} 0 180 0 0 {name=p7 lab=ph1d}
C {ipin.sym} 0 210 0 0 {name=p8 lab=ph1db}
C {ipin.sym} 0 240 0 0 {name=p9 lab=ph2d}
C {ipin.sym} 0 270 0 0 {name=p10 lab=ph2db}

T {Bit and phase gating} 300 -200 0 0 0.3 0.3 {}
T {ref_p_on = ph2d and bit, ref_n_on = ph2d and not bit} 300 -160 0 0 0.2 0.2 {}
T {bit moves only in phase 1, and ph1d and ph2d never overlap} 300 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPBIT L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l1 lab=bit}
C {lab_pin.sym} 420 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l3 lab=bitb}
C {lab_pin.sym} 420 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNBIT L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l5 lab=bit}
C {lab_pin.sym} 420 120 0 1 {name=l6 lab=bitb}
C {lab_pin.sym} 420 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 150 0 1 {name=l8 lab=vss}
T {bitb: minimum} 340 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPARP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=ph2d}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=ref_p_off}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPBRP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 0 0 0 {name=l13 lab=bit}
C {lab_pin.sym} 1120 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l15 lab=ref_p_off}
C {lab_pin.sym} 1120 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MNARP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l17 lab=ph2d}
C {lab_pin.sym} 820 120 0 1 {name=l18 lab=ref_p_off}
C {lab_pin.sym} 820 180 0 1 {name=l19 lab=ref_p_off_s}
C {lab_pin.sym} 820 150 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=MNBRP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 150 0 0 {name=l21 lab=bit}
C {lab_pin.sym} 1120 120 0 1 {name=l22 lab=ref_p_off_s}
C {lab_pin.sym} 1120 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1120 150 0 1 {name=l24 lab=vss}
T {ref_p_off: 1 um throughout, drives one pfet gate and an inverter} 740 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPRPB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l25 lab=ref_p_off}
C {lab_pin.sym} 1520 -30 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l27 lab=ref_p_on}
C {lab_pin.sym} 1520 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=MNRPB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l29 lab=ref_p_off}
C {lab_pin.sym} 1520 120 0 1 {name=l30 lab=ref_p_on}
C {lab_pin.sym} 1520 180 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1520 150 0 1 {name=l32 lab=vss}
T {ref_p_on: 0.84 and 1.68 um drive two nfet gates} 1440 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MPARN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l33 lab=ph2d}
C {lab_pin.sym} 820 370 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 820 430 0 1 {name=l35 lab=ref_n_off}
C {lab_pin.sym} 820 400 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=MPBRN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 400 0 0 {name=l37 lab=bitb}
C {lab_pin.sym} 1120 370 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1120 430 0 1 {name=l39 lab=ref_n_off}
C {lab_pin.sym} 1120 400 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=MNARN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 550 0 0 {name=l41 lab=ph2d}
C {lab_pin.sym} 820 520 0 1 {name=l42 lab=ref_n_off}
C {lab_pin.sym} 820 580 0 1 {name=l43 lab=ref_n_off_s}
C {lab_pin.sym} 820 550 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=MNBRN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 550 0 0 {name=l45 lab=bitb}
C {lab_pin.sym} 1120 520 0 1 {name=l46 lab=ref_n_off_s}
C {lab_pin.sym} 1120 580 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1120 550 0 1 {name=l48 lab=vss}
T {ref_n_off: 1 um throughout, drives one pfet gate and an inverter} 740 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPRNB L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l49 lab=ref_n_off}
C {lab_pin.sym} 1520 370 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} 1520 430 0 1 {name=l51 lab=ref_n_on}
C {lab_pin.sym} 1520 400 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 550 0 0 {name=MNRNB L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 550 0 0 {name=l53 lab=ref_n_off}
C {lab_pin.sym} 1520 520 0 1 {name=l54 lab=ref_n_on}
C {lab_pin.sym} 1520 580 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1520 550 0 1 {name=l56 lab=vss}
T {ref_n_on: 0.84 and 1.68 um drive two nfet gates} 1440 630 0 0 0.2 0.2 {}

T {Switches} 2000 -200 0 0 0.3 0.3 {}
T {lvt gates on vref: 3.9 kOhm worst at ss, 1.62 V, -40 C, so 2.1 ns with 0.55 pF} 2000 -160 0 0 0.2 0.2 {}
T {n 5 / 0.15 and p 6 / 0.35 (the lvt minimum length), the sampler's input gates} 2000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=MNRP L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 0 0 0 {name=l57 lab=ref_p_on}
C {lab_pin.sym} 2120 -30 0 1 {name=l58 lab=vref}
C {lab_pin.sym} 2120 30 0 1 {name=l59 lab=cd_bot_p}
C {lab_pin.sym} 2120 0 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 150 0 0 {name=MPRP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2080 150 0 0 {name=l61 lab=ref_p_off}
C {lab_pin.sym} 2120 120 0 1 {name=l62 lab=vref}
C {lab_pin.sym} 2120 180 0 1 {name=l63 lab=cd_bot_p}
C {lab_pin.sym} 2120 150 0 1 {name=l64 lab=vdd}
T {vref to side p when bit = 1} 2040 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2450 0 0 0 {name=MNRN L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2430 0 0 0 {name=l65 lab=ref_n_on}
C {lab_pin.sym} 2470 -30 0 1 {name=l66 lab=vref}
C {lab_pin.sym} 2470 30 0 1 {name=l67 lab=cd_bot_n}
C {lab_pin.sym} 2470 0 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2450 150 0 0 {name=MPRN L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2430 150 0 0 {name=l69 lab=ref_n_off}
C {lab_pin.sym} 2470 120 0 1 {name=l70 lab=vref}
C {lab_pin.sym} 2470 180 0 1 {name=l71 lab=cd_bot_n}
C {lab_pin.sym} 2470 150 0 1 {name=l72 lab=vdd}
T {vref to side n when bit = 0} 2390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MGP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 400 0 0 {name=l73 lab=ref_n_on}
C {lab_pin.sym} 2120 370 0 1 {name=l74 lab=cd_bot_p}
C {lab_pin.sym} 2120 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 2120 400 0 1 {name=l76 lab=vss}
T {side p to vss, passes 0 V only: 0.8 kOhm at ss, -40 C} 2040 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2450 400 0 0 {name=MGN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2430 400 0 0 {name=l77 lab=ref_p_on}
C {lab_pin.sym} 2470 370 0 1 {name=l78 lab=cd_bot_n}
C {lab_pin.sym} 2470 430 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2470 400 0 1 {name=l80 lab=vss}
T {side n to vss, passes 0 V only: 0.8 kOhm at ss, -40 C} 2390 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2900 0 0 0 {name=MNSH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 0 0 0 {name=l81 lab=ph1d}
C {lab_pin.sym} 2920 -30 0 1 {name=l82 lab=cd_bot_p}
C {lab_pin.sym} 2920 30 0 1 {name=l83 lab=cd_bot_n}
C {lab_pin.sym} 2920 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 150 0 0 {name=MPSH L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2880 150 0 0 {name=l85 lab=ph1db}
C {lab_pin.sym} 2920 120 0 1 {name=l86 lab=cd_bot_p}
C {lab_pin.sym} 2920 180 0 1 {name=l87 lab=cd_bot_n}
C {lab_pin.sym} 2920 150 0 1 {name=l88 lab=vdd}
T {short on ph1d, sees about vref/2: 1.4 kOhm at ss, -40 C} 2840 230 0 0 0.2 0.2 {}

T {Estimated wire loads} 3400 -200 0 0 0.3 0.3 {}
T {not drawn parasitics: 5 fF on each bottom plate, 2 fF on each gate line} 3400 -160 0 0 0.2 0.2 {}
C {capa.sym} 3500 0 0 0 {name=CW1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 -30 0 0 {name=l89 lab=cd_bot_p}
C {lab_pin.sym} 3500 30 0 0 {name=l90 lab=vss}
C {capa.sym} 3800 0 0 0 {name=CW2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 -30 0 0 {name=l91 lab=cd_bot_n}
C {lab_pin.sym} 3800 30 0 0 {name=l92 lab=vss}
C {capa.sym} 3500 150 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 120 0 0 {name=l93 lab=ref_p_on}
C {lab_pin.sym} 3500 180 0 0 {name=l94 lab=vss}
C {capa.sym} 3800 150 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 120 0 0 {name=l95 lab=ref_p_off}
C {lab_pin.sym} 3800 180 0 0 {name=l96 lab=vss}
C {capa.sym} 3500 300 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 270 0 0 {name=l97 lab=ref_n_on}
C {lab_pin.sym} 3500 330 0 0 {name=l98 lab=vss}
C {capa.sym} 3800 300 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3800 270 0 0 {name=l99 lab=ref_n_off}
C {lab_pin.sym} 3800 330 0 0 {name=l100 lab=vss}
