* ------------------------------------------------------------------------------
* phase_mux.sp   three 8:1 phase selectors with shared decode
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
.subckt phase_mux_inv in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMN out in vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_mux_inv

* enable driver
* Each enable runs to the gates of three legs, about 25 fF, so the series
* pull-up is wide enough to settle a new selection within half a nanosecond.
.subckt phase_mux_nor2 a b out vdd vss
XMPA x   a  vdd vdd sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
XMPB out b  x   vdd sky130_fd_pr__pfet_01v8 W=2.5  L=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58
XMNA out a  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB out b  vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends phase_mux_nor2

.subckt phase_mux_nand3 a b c out vdd vss
XMPA out a  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB out b  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC out c  vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNA out a  xa  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB xa  b  xb  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNC xb  c  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_mux_nand3

* phase gate
* The phase drives the NAND's upper NMOS, so the node below it is already
* discharged when the phase rises.  The NOR drives the output pull-down and is
* kept small, because falling edges carry no timing.
.subckt phase_mux_gate ph en enb up down vdd vss

* pull-up gate, fast fall
* The stack is 4.5 um so that up falls quickly into the 10 um output pull-up.
XMPP up   ph  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPE up   en  vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNP up   ph  xn  vss sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMNE xn   en  vss vss sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58

* pull-down gate
XMQE xp   enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQP down ph  xp  vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRP down ph  vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRE down enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends phase_mux_gate

* one output, eight gated phases onto one node
* Each leg has its own pull-up and pull-down, so all eight legs load the
* output alike and none passes through another's devices.
.subckt phase_mux_out p0 p1 p2 p3 p4 p5 p6 p7 e0 e1 e2 e3 e4 e5 e6 e7
+ eb0 eb1 eb2 eb3 eb4 eb5 eb6 eb7 park out vdd vss

* gates
XG0 p0 e0 eb0 u0 d0 vdd vss phase_mux_gate
XG1 p1 e1 eb1 u1 d1 vdd vss phase_mux_gate
XG2 p2 e2 eb2 u2 d2 vdd vss phase_mux_gate
XG3 p3 e3 eb3 u3 d3 vdd vss phase_mux_gate
XG4 p4 e4 eb4 u4 d4 vdd vss phase_mux_gate
XG5 p5 e5 eb5 u5 d5 vdd vss phase_mux_gate
XG6 p6 e6 eb6 u6 d6 vdd vss phase_mux_gate
XG7 p7 e7 eb7 u7 d7 vdd vss phase_mux_gate

* output pull-up, fast rise
* Each is two fingers on a shared drain, which halves the junction that eight
* legs put on the output.
XMP0 out u0 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP1 out u1 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP2 out u2 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP3 out u3 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP4 out u4 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP5 out u5 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP6 out u6 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMP7 out u7 vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=1.45 as=2.9 pd=10.58 ps=21.16

* output pull-down
XMN0 out d0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN1 out d1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN2 out d2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN3 out d3 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN4 out d4 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN5 out d5 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN6 out d6 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN7 out d7 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* park hold
* With no leg enabled the output has no driver, so it is held low.
XMH  out park vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads, gate outputs 10 um, output node 30 um
Cw_u0  u0  vss 1.5f
Cw_d0  d0  vss 1.5f
Cw_u1  u1  vss 1.5f
Cw_d1  d1  vss 1.5f
Cw_u2  u2  vss 1.5f
Cw_d2  d2  vss 1.5f
Cw_u3  u3  vss 1.5f
Cw_d3  d3  vss 1.5f
Cw_u4  u4  vss 1.5f
Cw_d4  d4  vss 1.5f
Cw_u5  u5  vss 1.5f
Cw_d5  d5  vss 1.5f
Cw_u6  u6  vss 1.5f
Cw_d6  d6  vss 1.5f
Cw_u7  u7  vss 1.5f
Cw_d7  d7  vss 1.5f
Cw_out out vss 4.5f
.ends phase_mux_out

* ------------------------------------------------------------------------------
* Selector
* ------------------------------------------------------------------------------
.subckt phase_mux ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 park a b c vdd vss

* select complements
XI0 s0 s0b vdd vss phase_mux_inv
XI1 s1 s1b vdd vss phase_mux_inv
XI2 s2 s2b vdd vss phase_mux_inv

* one-hot decode
XD0 s0b s1b s2b d0b vdd vss phase_mux_nand3
XD1 s0  s1b s2b d1b vdd vss phase_mux_nand3
XD2 s0b s1  s2b d2b vdd vss phase_mux_nand3
XD3 s0  s1  s2b d3b vdd vss phase_mux_nand3
XD4 s0b s1b s2  d4b vdd vss phase_mux_nand3
XD5 s0  s1b s2  d5b vdd vss phase_mux_nand3
XD6 s0b s1  s2  d6b vdd vss phase_mux_nand3
XD7 s0  s1  s2  d7b vdd vss phase_mux_nand3

* enables, all low while parked
XN0 d0b park e0 vdd vss phase_mux_nor2
XN1 d1b park e1 vdd vss phase_mux_nor2
XN2 d2b park e2 vdd vss phase_mux_nor2
XN3 d3b park e3 vdd vss phase_mux_nor2
XN4 d4b park e4 vdd vss phase_mux_nor2
XN5 d5b park e5 vdd vss phase_mux_nor2
XN6 d6b park e6 vdd vss phase_mux_nor2
XN7 d7b park e7 vdd vss phase_mux_nor2
XE0 e0 e0b vdd vss phase_mux_inv
XE1 e1 e1b vdd vss phase_mux_inv
XE2 e2 e2b vdd vss phase_mux_inv
XE3 e3 e3b vdd vss phase_mux_inv
XE4 e4 e4b vdd vss phase_mux_inv
XE5 e5 e5b vdd vss phase_mux_inv
XE6 e6 e6b vdd vss phase_mux_inv
XE7 e7 e7b vdd vss phase_mux_inv

* a = ph(s)
XA ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 e0 e1 e2 e3 e4 e5 e6 e7
+ e0b e1b e2b e3b e4b e5b e6b e7b park a vdd vss phase_mux_out

* b = ph(s+1), leg k enabled by s = k-1
XB ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 e7 e0 e1 e2 e3 e4 e5 e6
+ e7b e0b e1b e2b e3b e4b e5b e6b park b vdd vss phase_mux_out

* c = ph(s+3), leg k enabled by s = k-3
XC ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 e5 e6 e7 e0 e1 e2 e3 e4
+ e5b e6b e7b e0b e1b e2b e3b e4b park c vdd vss phase_mux_out

* phase input wires, 20 um each
Cw_ph0 ph0 vss 3f
Cw_ph1 ph1 vss 3f
Cw_ph2 ph2 vss 3f
Cw_ph3 ph3 vss 3f
Cw_ph4 ph4 vss 3f
Cw_ph5 ph5 vss 3f
Cw_ph6 ph6 vss 3f
Cw_ph7 ph7 vss 3f
.ends phase_mux
