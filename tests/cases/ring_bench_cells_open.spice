* ------------------------------------------------------------------------------
* ring_bench_cells_open.spice   extracted ring, n5 with no capacitor
* ------------------------------------------------------------------------------
.subckt ring_inv in out pen nen pbias nbias vdd vss
Cw_n0 n0 vss 50f
.ends ring_inv
.subckt ring_vco n0 n1 n2 n3 n4 n5 n6 n7 ictl en
+ t0_0 t0_5 vdd vss
X0 n0 n3 a_10_20# vss sky130_fd_pr__nfet_01v8 w=8 l=0.15
XC0 n0 x0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cw0 n0 vss 4.5e-15
Cw1 n0 n4 0.5f
Cw2 n1 VSUBS 6.1e-15 ; substrate
Cw3 n1__2 vss 1fF
Cw4 n2
+ vss 7.2e-15
* Cw5 n3 vss 100f
Cw6 n3 vss 3f m=2
Cw7 n3__1 n3 2f
Cw9 n6 vss 0.00825p
Cw10 n7 vss 9.75e-15
Cw11 n4 vss 3.5e-15
Cw12 ictl vss 6f
Rtie0 vdd vss 1m
.ends ring_vco
