* ------------------------------------------------------------------------------
* lane.sp   one data bit and the forwarded clock on one ring
* ------------------------------------------------------------------------------
* Included by the lane decks, not a sign-off cell. Each block has its own core
* supply pin so that the bench can read every block's power.

.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ref iref en p
+ b0 b1 b2 b3 b4 b5 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5
+ t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t7_0 t7_1 t7_2 t7_3 t7_4 t7_5
+ s0 s1 s2 cal_park c0 c1 c2 c3 c4 c5 c6 c7
+ dpad cpad ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ pll_early pll_late dll_early dll_late
+ vdd_ring vdd_dac vdd_buf vdd_cal vdd_ret vdd_slice vdd_clk vdrv_data vdrv_clk vss

* ------------------------------------------------------------------------------
* Ring, DAC and phase buffers
* ------------------------------------------------------------------------------

* ring dac, retimed on ph0
* The code leaves the logic on ph0 and settles up to 1.5 ns later at the slow
* corner, so the following ph0 captures it, a full period after launch.
XDAC iref ph0 p b0 b1 b2 b3 b4 b5 u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12
+ u13 u14 ictl vdd_dac vss ring_dac

* ring
XVCO n0 n1 n2 n3 n4 n5 n6 n7 ictl en
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5
+ t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t7_0 t7_1 t7_2 t7_3 t7_4 t7_5
+ vdd_ring vss ring_vco

* phase buffers
XBUF n0 n1 n2 n3 n4 n5 n6 n7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_buf vss
+ phase_buf

* phase wiring
* About 120 um of wire from the buffers to the slices, retimer and mux.
Cw_ph0 ph0 vss 18f
Cw_ph1 ph1 vss 18f
Cw_ph2 ph2 vss 18f
Cw_ph3 ph3 vss 18f
Cw_ph4 ph4 vss 18f
Cw_ph5 ph5 vss 18f
Cw_ph6 ph6 vss 18f
Cw_ph7 ph7 vss 18f

* ------------------------------------------------------------------------------
* Data path
* ------------------------------------------------------------------------------

* retimer
XRET d0 d1 d2 d3 d4 d5 d6 d7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ q0 q1 q2 q3 q4 q5 q6 q7 vdd_ret vss tx_retimer

* data slices, slice k open from ph(k) to ph(k+1)
XS0 q0 ph0 ph1 dpad vdrv_data vdd_slice vss tx_slice
XS1 q1 ph1 ph2 dpad vdrv_data vdd_slice vss tx_slice
XS2 q2 ph2 ph3 dpad vdrv_data vdd_slice vss tx_slice
XS3 q3 ph3 ph4 dpad vdrv_data vdd_slice vss tx_slice
XS4 q4 ph4 ph5 dpad vdrv_data vdd_slice vss tx_slice
XS5 q5 ph5 ph6 dpad vdrv_data vdd_slice vss tx_slice
XS6 q6 ph6 ph7 dpad vdrv_data vdd_slice vss tx_slice
XS7 q7 ph7 ph0 dpad vdrv_data vdd_slice vss tx_slice
XPD dpad vdd_slice vss pad_esd

* forwarded clock slice
* The window is held open so ph0's edges pass the same gates and driver as data.
XSC ph0 vdd_clk vss cpad vdrv_clk vdd_clk vss tx_slice
XPC cpad vdd_clk vss pad_esd

* driver to pad wiring
* About 60 um of wide metal from the slices to each pad.
Cw_dpad dpad vss 10f
Cw_cpad cpad vss 10f

* ------------------------------------------------------------------------------
* Phase detectors, mux and delay line
* ------------------------------------------------------------------------------

* pll detector, reference through a dummy-loaded buffer
XRI1 ref refb vdd_cal vss lane_inv
XRI2 refb refd vdd_cal vss lane_inv
XRD1 ph0 ph0x vdd_cal vss lane_inv
XPLL refd ph0x_d pll_early pll_late vdd_cal vss bbpd
XRD2 ph0x ph0x_d vdd_cal vss lane_inv

* calibration mux and delay line
XMUX ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 cal_park mux_a mux_b mux_c vdd_cal vss
+ phase_mux
XDL mux_a dl_out c0 c1 c2 c3 c4 c5 c6 c7 vdd_cal vss dcdl
XDLL dl_out mux_b dll_early dll_late vdd_cal vss bbpd
Cw_muxc mux_c vss 5f

.ends lane

* ------------------------------------------------------------------------------
* Buffer inverter of the reference and ph0 paths
* ------------------------------------------------------------------------------
* Both detector inputs pass two of these, so their delays cancel.

.subckt lane_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1.3 L=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
Cw_y y vss 2f
.ends lane_inv
