* three fingers of one pfet, nfets that stay apart, capacitors and a MIM
.subckt flat a y vdd vss
X0 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X1 vdd a y vdd sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X2 y a vdd vdd sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.62 as=0.33 ps=2.33 w=2 l=0.15
X3 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X4 y vdd vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X5 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=1 l=0.21
X6 y vss sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 y vss 1.5e-15
C1 a y 0.2e-15
C2 a y 0.1e-15
C3 a vdd 0.03e-15
C4 m y 0.02e-15 $ **FLOATING
.ends
