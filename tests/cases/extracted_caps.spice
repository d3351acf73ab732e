* a small extracted netlist with known wiring capacitance
.subckt cell a b c vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a vss 2e-15
C1 a b 5e-16
C2 b vss 1.5f
C3 c a 0.25f
.ends
