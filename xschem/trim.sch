v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset trim array} 0 -400 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {ipin.sym} 0 60 0 0 {name=p3 lab=vref}
C {ipin.sym} 0 90 0 0 {name=p4 lab=vb}
C {iopin.sym} 0 120 0 0 {name=p5 lab=sum_p}
C {iopin.sym} 0 150 0 0 {name=p6 lab=sum_n}
C {ipin.sym} 0 180 0 0 {name=p7 lab=trim5}
C {ipin.sym} 0 210 0 0 {name=p8 lab=trim4}
C {ipin.sym} 0 240 0 0 {name=p9 lab=trim3}
C {ipin.sym} 0 270 0 0 {name=p10 lab=trim2}
C {ipin.sym} 0 300 0 0 {name=p11 lab=trim1}
C {ipin.sym} 0 330 0 0 {name=p12 lab=trim0}
C {ipin.sym} 0 360 0 0 {name=p13 lab=ph1}
C {ipin.sym} 0 390 0 0 {name=p14 lab=ph1b}
C {ipin.sym} 0 420 0 0 {name=p15 lab=ph2}
C {ipin.sym} 0 450 0 0 {name=p16 lab=ph2b}
C {ipin.sym} 0 480 0 0 {name=p17 lab=ph1d}
C {ipin.sym} 0 510 0 0 {name=p18 lab=ph1db}
C {ipin.sym} 0 540 0 0 {name=p19 lab=ph2d}
C {ipin.sym} 0 570 0 0 {name=p20 lab=ph2db}

T {Reference divider} 300 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 340 0 0 0 {name=R[1:33] L=11 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 340 -30 0 0 {name=l1 lab=vref,div[32..2],vt}
C {lab_pin.sym} 340 30 0 0 {name=l2 lab=div[32..2],vt,vss}
C {lab_pin.sym} 320 0 0 0 {name=l3 lab=vss}
T {33 equal units from vref to vss, vt one unit up: vt = vref/33} 300 70 0 0 0.2 0.2 {}
T {W = 1.41 um, L = 11 um: 0.65% sigma a unit, so about 0.65% on vt} 300 90 0 0 0.2 0.2 {}
T {8.8 to 10.5 uA at vref = 0.9 V over the corners} 300 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 250 0 0 {name=CVT[1:5] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 220 0 0 {name=l4 lab=vt}
C {lab_pin.sym} 340 280 0 0 {name=l5 lab=vss}
T {about 1 pF on vt keeps the turn-off charge of the top-plate gates} 300 320 0 0 0.2 0.2 {}
T {independent of the code; vt settles to 0.1% in 45 ns} 300 340 0 0 0.2 0.2 {}

T {Trim capacitors, one instance a unit} 900 -200 0 0 0.3 0.3 {}
T {2 x 2 um units (about 9 fF), the unit of Cs, Cdac and Cint, so the steps track the integrator over the capacitor corners} 900 -160 0 0 0.2 0.2 {}
T {top plate (c0) on top_p or top_n, bottom plate (c1) on its bit's switches; each unit draws its own mismatch} 900 -140 0 0 0.2 0.2 {}
T {side p} 1000 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Cp5[31:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l6 lab=top_p}
C {lab_pin.sym} 1000 30 0 0 {name=l7 lab=bot_p5}
T {bit 5, 32 units} 780 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 120 0 0 {name=Cp4[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 90 0 0 {name=l8 lab=top_p}
C {lab_pin.sym} 1000 150 0 0 {name=l9 lab=bot_p4}
T {bit 4, 16 units} 780 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 240 0 0 {name=Cp3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 210 0 0 {name=l10 lab=top_p}
C {lab_pin.sym} 1000 270 0 0 {name=l11 lab=bot_p3}
T {bit 3, 8 units} 780 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 360 0 0 {name=Cp2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 330 0 0 {name=l12 lab=top_p}
C {lab_pin.sym} 1000 390 0 0 {name=l13 lab=bot_p2}
T {bit 2, 4 units} 780 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 480 0 0 {name=Cp1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 450 0 0 {name=l14 lab=top_p}
C {lab_pin.sym} 1000 510 0 0 {name=l15 lab=bot_p1}
T {bit 1, 2 units} 780 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=Cp0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l16 lab=top_p}
C {lab_pin.sym} 1000 630 0 0 {name=l17 lab=bot_p0}
T {bit 0, 1 unit} 780 595 0 0 0.2 0.2 {}
T {side n} 1500 -90 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=Cn5[31:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l18 lab=top_n}
C {lab_pin.sym} 1500 30 0 0 {name=l19 lab=bot_n5}
T {bit 5, 32 units} 1280 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 120 0 0 {name=Cn4[15:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 90 0 0 {name=l20 lab=top_n}
C {lab_pin.sym} 1500 150 0 0 {name=l21 lab=bot_n4}
T {bit 4, 16 units} 1280 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 240 0 0 {name=Cn3[7:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 210 0 0 {name=l22 lab=top_n}
C {lab_pin.sym} 1500 270 0 0 {name=l23 lab=bot_n3}
T {bit 3, 8 units} 1280 235 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 360 0 0 {name=Cn2[3:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 330 0 0 {name=l24 lab=top_n}
C {lab_pin.sym} 1500 390 0 0 {name=l25 lab=bot_n2}
T {bit 2, 4 units} 1280 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 480 0 0 {name=Cn1[1:0] model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 450 0 0 {name=l26 lab=top_n}
C {lab_pin.sym} 1500 510 0 0 {name=l27 lab=bot_n1}
T {bit 1, 2 units} 1280 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=Cn0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 570 0 0 {name=l28 lab=top_n}
C {lab_pin.sym} 1500 630 0 0 {name=l29 lab=bot_n0}
T {bit 0, 1 unit} 1280 595 0 0 0.2 0.2 {}

T {Top-plate switches} 2000 -200 0 0 0.3 0.3 {}
T {lvt gates pass vb at every corner: 2.5 to 6 kOhm against 0.58 pF} 2000 -160 0 0 0.2 0.2 {}
T {kept minimum, since their turn-off charge splits with the code and bends the mid step} 2000 -140 0 0 0.2 0.2 {}
T {n 0.42 / 0.15 and p 0.84 / 0.35, the lvt minimum width and length} 2000 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 0 0 0 {name=MNRSTp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l30 lab=ph1}
C {lab_pin.sym} 2100 -30 0 1 {name=l31 lab=top_p}
C {lab_pin.sym} 2100 30 0 1 {name=l32 lab=vb}
C {lab_pin.sym} 2100 0 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 120 0 0 {name=MPRSTp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 120 0 0 {name=l34 lab=ph1b}
C {lab_pin.sym} 2100 90 0 1 {name=l35 lab=top_p}
C {lab_pin.sym} 2100 150 0 1 {name=l36 lab=vb}
C {lab_pin.sym} 2100 120 0 1 {name=l37 lab=vdd}
T {side p to vb in phase 1} 2000 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 0 0 0 {name=MNSUMp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l38 lab=ph2}
C {lab_pin.sym} 2420 -30 0 1 {name=l39 lab=top_p}
C {lab_pin.sym} 2420 30 0 1 {name=l40 lab=sum_p}
C {lab_pin.sym} 2420 0 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 120 0 0 {name=MPSUMp L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 120 0 0 {name=l42 lab=ph2b}
C {lab_pin.sym} 2420 90 0 1 {name=l43 lab=top_p}
C {lab_pin.sym} 2420 150 0 1 {name=l44 lab=sum_p}
C {lab_pin.sym} 2420 120 0 1 {name=l45 lab=vdd}
T {side p to its summing node in phase 2} 2320 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 350 0 0 {name=MNRSTn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 350 0 0 {name=l46 lab=ph1}
C {lab_pin.sym} 2100 320 0 1 {name=l47 lab=top_n}
C {lab_pin.sym} 2100 380 0 1 {name=l48 lab=vb}
C {lab_pin.sym} 2100 350 0 1 {name=l49 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 470 0 0 {name=MPRSTn L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2060 470 0 0 {name=l50 lab=ph1b}
C {lab_pin.sym} 2100 440 0 1 {name=l51 lab=top_n}
C {lab_pin.sym} 2100 500 0 1 {name=l52 lab=vb}
C {lab_pin.sym} 2100 470 0 1 {name=l53 lab=vdd}
T {side n to vb in phase 1} 2000 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 350 0 0 {name=MNSUMn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 350 0 0 {name=l54 lab=ph2}
C {lab_pin.sym} 2420 320 0 1 {name=l55 lab=top_n}
C {lab_pin.sym} 2420 380 0 1 {name=l56 lab=sum_n}
C {lab_pin.sym} 2420 350 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 470 0 0 {name=MPSUMn L=0.35 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2380 470 0 0 {name=l58 lab=ph2b}
C {lab_pin.sym} 2420 440 0 1 {name=l59 lab=top_n}
C {lab_pin.sym} 2420 500 0 1 {name=l60 lab=sum_n}
C {lab_pin.sym} 2420 470 0 1 {name=l61 lab=vdd}
T {side n to its summing node in phase 2} 2320 540 0 0 0.2 0.2 {}

T {Bottom-plate switches, one instance a bit} 2800 -200 0 0 0.3 0.3 {}
T {minimum nfets, since they pass only vss and vt: 2.6 kOhm, 0.75 ns with 0.29 pF} 2800 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MGp[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 0 0 0 {name=l62 lab=gnd_p[5..0]}
C {lab_pin.sym} 2920 -30 0 1 {name=l63 lab=bot_p[5..0]}
C {lab_pin.sym} 2920 30 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 2920 0 0 1 {name=l65 lab=vss}
T {side p to vss} 2840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 0 0 0 {name=MTp[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 0 0 0 {name=l66 lab=vt_p[5..0]}
C {lab_pin.sym} 3260 -30 0 1 {name=l67 lab=bot_p[5..0]}
C {lab_pin.sym} 3260 30 0 1 {name=l68 lab=vt}
C {lab_pin.sym} 3260 0 0 1 {name=l69 lab=vss}
T {side p to vt} 3180 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 250 0 0 {name=MGn[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2880 250 0 0 {name=l70 lab=gnd_n[5..0]}
C {lab_pin.sym} 2920 220 0 1 {name=l71 lab=bot_n[5..0]}
C {lab_pin.sym} 2920 280 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 2920 250 0 1 {name=l73 lab=vss}
T {side n to vss} 2840 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3240 250 0 0 {name=MTn[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 250 0 0 {name=l74 lab=vt_n[5..0]}
C {lab_pin.sym} 3260 220 0 1 {name=l75 lab=bot_n[5..0]}
C {lab_pin.sym} 3260 280 0 1 {name=l76 lab=vt}
C {lab_pin.sym} 3260 250 0 1 {name=l77 lab=vss}
T {side n to vt} 3180 310 0 0 0.2 0.2 {}

T {Bit gating, one instance a bit} 3600 -200 0 0 0.3 0.3 {}
T {minimum gates: vss on ph1d or on ph2d when the side is not selected, vt on ph2d when it is} 3600 -160 0 0 0.2 0.2 {}
T {side n is selected by a code bit of 1 and side p by a 0; break-before-make comes from the gap between ph1d and ph2d} 3600 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3700 0 0 0 {name=MPI[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 0 0 0 {name=l78 lab=trim[5..0]}
C {lab_pin.sym} 3720 -30 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 3720 30 0 1 {name=l80 lab=trimb[5..0]}
C {lab_pin.sym} 3720 0 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3700 150 0 0 {name=MNI[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3680 150 0 0 {name=l82 lab=trim[5..0]}
C {lab_pin.sym} 3720 120 0 1 {name=l83 lab=trimb[5..0]}
C {lab_pin.sym} 3720 180 0 1 {name=l84 lab=vss}
C {lab_pin.sym} 3720 150 0 1 {name=l85 lab=vss}
T {inverse code} 3640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4050 0 0 0 {name=MPASN[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4030 0 0 0 {name=l86 lab=ph2d}
C {lab_pin.sym} 4070 -30 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 4070 30 0 1 {name=l88 lab=selb_n[5..0]}
C {lab_pin.sym} 4070 0 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4350 0 0 0 {name=MPBSN[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4330 0 0 0 {name=l90 lab=trim[5..0]}
C {lab_pin.sym} 4370 -30 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 4370 30 0 1 {name=l92 lab=selb_n[5..0]}
C {lab_pin.sym} 4370 0 0 1 {name=l93 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4050 150 0 0 {name=MNASN[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4030 150 0 0 {name=l94 lab=ph2d}
C {lab_pin.sym} 4070 120 0 1 {name=l95 lab=selb_n[5..0]}
C {lab_pin.sym} 4070 180 0 1 {name=l96 lab=selb_n[5..0]_s}
C {lab_pin.sym} 4070 150 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4350 150 0 0 {name=MNBSN[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4330 150 0 0 {name=l98 lab=trim[5..0]}
C {lab_pin.sym} 4370 120 0 1 {name=l99 lab=selb_n[5..0]_s}
C {lab_pin.sym} 4370 180 0 1 {name=l100 lab=vss}
C {lab_pin.sym} 4370 150 0 1 {name=l101 lab=vss}
T {selects side n in ph2d} 3990 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4750 0 0 0 {name=MPASP[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4730 0 0 0 {name=l102 lab=ph2d}
C {lab_pin.sym} 4770 -30 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 4770 30 0 1 {name=l104 lab=selb_p[5..0]}
C {lab_pin.sym} 4770 0 0 1 {name=l105 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 5050 0 0 0 {name=MPBSP[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5030 0 0 0 {name=l106 lab=trimb[5..0]}
C {lab_pin.sym} 5070 -30 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 5070 30 0 1 {name=l108 lab=selb_p[5..0]}
C {lab_pin.sym} 5070 0 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4750 150 0 0 {name=MNASP[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4730 150 0 0 {name=l110 lab=ph2d}
C {lab_pin.sym} 4770 120 0 1 {name=l111 lab=selb_p[5..0]}
C {lab_pin.sym} 4770 180 0 1 {name=l112 lab=selb_p[5..0]_s}
C {lab_pin.sym} 4770 150 0 1 {name=l113 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5050 150 0 0 {name=MNBSP[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5030 150 0 0 {name=l114 lab=trimb[5..0]}
C {lab_pin.sym} 5070 120 0 1 {name=l115 lab=selb_p[5..0]_s}
C {lab_pin.sym} 5070 180 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 5070 150 0 1 {name=l117 lab=vss}
T {selects side p in ph2d} 4690 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5450 0 0 0 {name=MPTN[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5430 0 0 0 {name=l118 lab=selb_n[5..0]}
C {lab_pin.sym} 5470 -30 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 5470 30 0 1 {name=l120 lab=vt_n[5..0]}
C {lab_pin.sym} 5470 0 0 1 {name=l121 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5450 150 0 0 {name=MNTN[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5430 150 0 0 {name=l122 lab=selb_n[5..0]}
C {lab_pin.sym} 5470 120 0 1 {name=l123 lab=vt_n[5..0]}
C {lab_pin.sym} 5470 180 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 5470 150 0 1 {name=l125 lab=vss}
T {side n to vt} 5390 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 0 0 0 {name=MPTP[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5780 0 0 0 {name=l126 lab=selb_p[5..0]}
C {lab_pin.sym} 5820 -30 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 5820 30 0 1 {name=l128 lab=vt_p[5..0]}
C {lab_pin.sym} 5820 0 0 1 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 5800 150 0 0 {name=MNTP[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5780 150 0 0 {name=l130 lab=selb_p[5..0]}
C {lab_pin.sym} 5820 120 0 1 {name=l131 lab=vt_p[5..0]}
C {lab_pin.sym} 5820 180 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 5820 150 0 1 {name=l133 lab=vss}
T {side p to vt} 5740 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 0 0 0 {name=MPAGN[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6180 0 0 0 {name=l134 lab=ph1db}
C {lab_pin.sym} 6220 -30 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 6220 30 0 1 {name=l136 lab=gnd_n[5..0]}
C {lab_pin.sym} 6220 0 0 1 {name=l137 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 6500 0 0 0 {name=MPBGN[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 0 0 0 {name=l138 lab=selb_p[5..0]}
C {lab_pin.sym} 6520 -30 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 6520 30 0 1 {name=l140 lab=gnd_n[5..0]}
C {lab_pin.sym} 6520 0 0 1 {name=l141 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6200 150 0 0 {name=MNAGN[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6180 150 0 0 {name=l142 lab=ph1db}
C {lab_pin.sym} 6220 120 0 1 {name=l143 lab=gnd_n[5..0]}
C {lab_pin.sym} 6220 180 0 1 {name=l144 lab=gnd_n[5..0]_s}
C {lab_pin.sym} 6220 150 0 1 {name=l145 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 6500 150 0 0 {name=MNBGN[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6480 150 0 0 {name=l146 lab=selb_p[5..0]}
C {lab_pin.sym} 6520 120 0 1 {name=l147 lab=gnd_n[5..0]_s}
C {lab_pin.sym} 6520 180 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 6520 150 0 1 {name=l149 lab=vss}
T {side n to vss unless selected} 6140 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6900 0 0 0 {name=MPAGP[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6880 0 0 0 {name=l150 lab=ph1db}
C {lab_pin.sym} 6920 -30 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 6920 30 0 1 {name=l152 lab=gnd_p[5..0]}
C {lab_pin.sym} 6920 0 0 1 {name=l153 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 7200 0 0 0 {name=MPBGP[5:0] L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 0 0 0 {name=l154 lab=selb_n[5..0]}
C {lab_pin.sym} 7220 -30 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 7220 30 0 1 {name=l156 lab=gnd_p[5..0]}
C {lab_pin.sym} 7220 0 0 1 {name=l157 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 6900 150 0 0 {name=MNAGP[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6880 150 0 0 {name=l158 lab=ph1db}
C {lab_pin.sym} 6920 120 0 1 {name=l159 lab=gnd_p[5..0]}
C {lab_pin.sym} 6920 180 0 1 {name=l160 lab=gnd_p[5..0]_s}
C {lab_pin.sym} 6920 150 0 1 {name=l161 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 7200 150 0 0 {name=MNBGP[5:0] L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7180 150 0 0 {name=l162 lab=selb_n[5..0]}
C {lab_pin.sym} 7220 120 0 1 {name=l163 lab=gnd_p[5..0]_s}
C {lab_pin.sym} 7220 180 0 1 {name=l164 lab=vss}
C {lab_pin.sym} 7220 150 0 1 {name=l165 lab=vss}
T {side p to vss unless selected} 6840 230 0 0 0.2 0.2 {}
