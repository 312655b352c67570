* ------------------------------------------------------------------------------
* ring_dac.sp   retimed current-steering DAC biasing the ring
* ------------------------------------------------------------------------------
.subckt ring_dac iref ck p b0 b1 b2 b3 b4 b5
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 iout vdd vss

* ------------------------------------------------------------------------------
* Reference and bias
* ------------------------------------------------------------------------------
* Every current is a multiple of one unit, a 0.42/4 source at 50 nA. The
* reference is 200 units, so 10 uA into iref sets it.

* reference diode
XMSR  iref  iref  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=200
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplifier loads, 1.25 uA each
XMSB  nb    iref  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=25
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB  nb    nb    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPO  go    nb    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPD  gd    nb    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Regulated summing and spill nodes
* ------------------------------------------------------------------------------
* A steering cell's common node follows whichever of sum and spill it feeds.
* Any difference between the two moves that node's charge when the cell
* switches, into iout when it turns on but into vdd when it turns off, so a
* carry would leave the charge of a whole thermometer unit in the ring.
* Identical regulated cascodes hold both nodes at the Vgs of their amplifier
* device, 0.35 to 0.55 V over the corners, and within a millivolt of each other.

* output side
XMAO  go    sum   vss   vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 m=2
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCO  iout  go    sum   vss sky130_fd_pr__nfet_01v8 W=20 L=0.15
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* spill side
XMAD  gd    spill vss   vss sky130_fd_pr__nfet_01v8 W=40 L=0.5 m=2
+ ad=11.6 as=11.6 pd=80.58 ps=80.58
XMCD  vdd   gd    spill vss sky130_fd_pr__nfet_01v8 W=20 L=0.15
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* loop compensation
* Holds each loop's crossover near 20 MHz, below the pole of sum's 2 pF, so
* a carry's kick on sum settles without ringing.
XCGO  go    vss   sky130_fd_pr__cap_mim_m3_1 W=12 L=12
XCGD  gd    vss   sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* spill bleed
* 20 units keep the spill cascode conducting when every cell feeds iout.
XMBL  spill iref  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias wiring
Cw_iref  iref  vss 15f
Cw_nb    nb    vss 2f
Cw_go    go    vss 3f
Cw_gd    gd    vss 3f
Cw_sum   sum   vss 23f
Cw_spill spill vss 23f

* ------------------------------------------------------------------------------
* Code register
* ------------------------------------------------------------------------------
* The code leaves the logic on ph0 and settles up to 1.5 ns later at the slow
* corner. It is captured here on the following ph0 (ck), a full period after
* launch, which holds up to the fastest ring the logic can command (493 MHz).

XFP   ck p   vss vss vdd vdd qp   sky130_fd_sc_hd__dfxtp_1
XFB0  ck b0  vss vss vdd vdd qb0  sky130_fd_sc_hd__dfxtp_1
XFB1  ck b1  vss vss vdd vdd qb1  sky130_fd_sc_hd__dfxtp_1
XFB2  ck b2  vss vss vdd vdd qb2  sky130_fd_sc_hd__dfxtp_1
XFB3  ck b3  vss vss vdd vdd qb3  sky130_fd_sc_hd__dfxtp_1
XFB4  ck b4  vss vss vdd vdd qb4  sky130_fd_sc_hd__dfxtp_1
XFB5  ck b5  vss vss vdd vdd qb5  sky130_fd_sc_hd__dfxtp_1
XFU0  ck u0  vss vss vdd vdd qu0  sky130_fd_sc_hd__dfxtp_1
XFU1  ck u1  vss vss vdd vdd qu1  sky130_fd_sc_hd__dfxtp_1
XFU2  ck u2  vss vss vdd vdd qu2  sky130_fd_sc_hd__dfxtp_1
XFU3  ck u3  vss vss vdd vdd qu3  sky130_fd_sc_hd__dfxtp_1
XFU4  ck u4  vss vss vdd vdd qu4  sky130_fd_sc_hd__dfxtp_1
XFU5  ck u5  vss vss vdd vdd qu5  sky130_fd_sc_hd__dfxtp_1
XFU6  ck u6  vss vss vdd vdd qu6  sky130_fd_sc_hd__dfxtp_1
XFU7  ck u7  vss vss vdd vdd qu7  sky130_fd_sc_hd__dfxtp_1
XFU8  ck u8  vss vss vdd vdd qu8  sky130_fd_sc_hd__dfxtp_1
XFU9  ck u9  vss vss vdd vdd qu9  sky130_fd_sc_hd__dfxtp_1
XFU10 ck u10 vss vss vdd vdd qu10 sky130_fd_sc_hd__dfxtp_1
XFU11 ck u11 vss vss vdd vdd qu11 sky130_fd_sc_hd__dfxtp_1
XFU12 ck u12 vss vss vdd vdd qu12 sky130_fd_sc_hd__dfxtp_1
XFU13 ck u13 vss vss vdd vdd qu13 sky130_fd_sc_hd__dfxtp_1
XFU14 ck u14 vss vss vdd vdd qu14 sky130_fd_sc_hd__dfxtp_1

* clock wiring
* Two rows of eleven flops on a spine, about 180 um in all.
Cw_ck ck vss 27f

* ------------------------------------------------------------------------------
* Current cells
* ------------------------------------------------------------------------------
* A cell has one switch driver for every four units. Lighter cells are padded
* to that ratio, and every drive net carries the load of 16 drivers, so that
* all cells switch with the same edges after their flop.

* fixed current, 320 units
* 16 uA keeps code 0 under 180 MHz with the trims at 0, at tt and ss.
XMSF  sum   iref  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=320
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* proportional path, Kp = 2 LSB
* Twice the integral step, so the proportional correction leads in the
* bang-bang loop, while the 8 ps it moves the phase in one period stays under
* 2 % of a UI.
XCP   qp    qnp    qnlp    qdp    qdlp    gop   gsp   sum spill iref vdd vss dac_cell units=2  drivers=1

* binary bits
XCB0  qb0   qnb0   qnlb0   qdb0   qdlb0   gob0  gsb0  sum spill iref vdd vss dac_cell units=1  drivers=1
XCB1  qb1   qnb1   qnlb1   qdb1   qdlb1   gob1  gsb1  sum spill iref vdd vss dac_cell units=2  drivers=1
XCB2  qb2   qnb2   qnlb2   qdb2   qdlb2   gob2  gsb2  sum spill iref vdd vss dac_cell units=4  drivers=1
XCB3  qb3   qnb3   qnlb3   qdb3   qdlb3   gob3  gsb3  sum spill iref vdd vss dac_cell units=8  drivers=2
XCB4  qb4   qnb4   qnlb4   qdb4   qdlb4   gob4  gsb4  sum spill iref vdd vss dac_cell units=16 drivers=4
XCB5  qb5   qnb5   qnlb5   qdb5   qdlb5   gob5  gsb5  sum spill iref vdd vss dac_cell units=32 drivers=8

* thermometer units
XCU0  qu0   qnu0   qnlu0   qdu0   qdlu0   gou0  gsu0  sum spill iref vdd vss dac_cell units=64 drivers=16
XCU1  qu1   qnu1   qnlu1   qdu1   qdlu1   gou1  gsu1  sum spill iref vdd vss dac_cell units=64 drivers=16
XCU2  qu2   qnu2   qnlu2   qdu2   qdlu2   gou2  gsu2  sum spill iref vdd vss dac_cell units=64 drivers=16
XCU3  qu3   qnu3   qnlu3   qdu3   qdlu3   gou3  gsu3  sum spill iref vdd vss dac_cell units=64 drivers=16
XCU4  qu4   qnu4   qnlu4   qdu4   qdlu4   gou4  gsu4  sum spill iref vdd vss dac_cell units=64 drivers=16
XCU5  qu5   qnu5   qnlu5   qdu5   qdlu5   gou5  gsu5  sum spill iref vdd vss dac_cell units=64 drivers=16
XCU6  qu6   qnu6   qnlu6   qdu6   qdlu6   gou6  gsu6  sum spill iref vdd vss dac_cell units=64 drivers=16
XCU7  qu7   qnu7   qnlu7   qdu7   qdlu7   gou7  gsu7  sum spill iref vdd vss dac_cell units=64 drivers=16
XCU8  qu8   qnu8   qnlu8   qdu8   qdlu8   gou8  gsu8  sum spill iref vdd vss dac_cell units=64 drivers=16
XCU9  qu9   qnu9   qnlu9   qdu9   qdlu9   gou9  gsu9  sum spill iref vdd vss dac_cell units=64 drivers=16
XCU10 qu10  qnu10  qnlu10  qdu10  qdlu10  gou10 gsu10 sum spill iref vdd vss dac_cell units=64 drivers=16
XCU11 qu11  qnu11  qnlu11  qdu11  qdlu11  gou11 gsu11 sum spill iref vdd vss dac_cell units=64 drivers=16
XCU12 qu12  qnu12  qnlu12  qdu12  qdlu12  gou12 gsu12 sum spill iref vdd vss dac_cell units=64 drivers=16
XCU13 qu13  qnu13  qnlu13  qdu13  qdlu13  gou13 gsu13 sum spill iref vdd vss dac_cell units=64 drivers=16
XCU14 qu14  qnu14  qnlu14  qdu14  qdlu14  gou14 gsu14 sum spill iref vdd vss dac_cell units=64 drivers=16

* padding
* The p cell switches every period and never in a carry. It is left unpadded,
* which saves about 70 uW at 250 MHz.
XPDB0 qnb0  qnlb0  qdb0  qdlb0  vdd vss dac_drive_pad count=15
XPDB1 qnb1  qnlb1  qdb1  qdlb1  vdd vss dac_drive_pad count=15
XPDB2 qnb2  qnlb2  qdb2  qdlb2  vdd vss dac_drive_pad count=15
XPDB3 qnb3  qnlb3  qdb3  qdlb3  vdd vss dac_drive_pad count=14
XPDB4 qnb4  qnlb4  qdb4  qdlb4  vdd vss dac_drive_pad count=12
XPDB5 qnb5  qnlb5  qdb5  qdlb5  vdd vss dac_drive_pad count=8
XPGB0 gob0  gsb0   vss dac_gate_pad count=3
XPGB1 gob1  gsb1   vss dac_gate_pad count=2

* output wiring
* About 150 um from the regulated cascode to the ring's ictl diode.
Cw_iout iout vss 23f

.ends ring_dac

* ------------------------------------------------------------------------------
* Steering cell
* ------------------------------------------------------------------------------
* Every device scales with the cell's units, so a cell's switching charge is in
* proportion to its current. The switches make before they break: the new
* side's switch closes first and the old side's opens a delay later, so the
* cell's common node always stays tied to a regulated node at the same
* voltage and each switch forms and gives back its channel under the same
* conditions. A cell turning off then returns to sum the charge that a cell
* turning on takes from it, at every corner, with no dummy to balance.

.subckt dac_cell q qn qnl qd qdl gout gspill sum spill vbn vdd vss units=1 drivers=1

* flop buffer
* The flop sees one small inverter, so its output rises as fast as it falls and
* cells turning on switch together with cells turning off.
XMBN  qx     q     vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP  qx     q     vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMCN  qr     qx    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCP  qr     qx    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=4
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* complementary drive, inverter against a matched pass gate
XMAN  qn     qr    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP  qn     qr    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=4
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN  qd     vdd   qr    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP  qd     vss   qr    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* delayed copies, for the break edge
XMEN  qne    qn    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP  qne    qn    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFN  qnl    qne   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFP  qnl    qne   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=4
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJN  qde    qd    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJP  qde    qd    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMKN  qdl    qde   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP  qdl    qde   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m=4
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* switch drivers, make before break
* A NAND of each drive net and its delayed copy: the gate rises on the first
* input to fall and falls only once both inputs are high.
XMGA  gout   qn    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m={drivers}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGB  gout   qnl   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m={drivers}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGC  gout   qnl   gx    vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m={drivers}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGD  gx     qn    vss   vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m={drivers}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHA  gspill qd    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m={drivers}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHB  gspill qdl   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m={drivers}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHC  gspill qdl   hx    vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m={drivers}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHD  hx     qd    vss   vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m={drivers}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* source
XMS   c      vbn   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m={units}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering pair
XMO   sum    gout   c    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m={units}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD   spill  gspill c    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m={units}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell wiring, about 1 um of wire a unit
Cw_q      q      vss 2f
Cw_qx     qx     vss 1f
Cw_qr     qr     vss 2f
Cw_qn     qn     vss 2f
Cw_qd     qd     vss 2f
Cw_qne    qne    vss 1f
Cw_qnl    qnl    vss 2f
Cw_qde    qde    vss 1f
Cw_qdl    qdl    vss 2f
Cw_gout   gout   vss {0.15f*units+0.3f}
Cw_gspill gspill vss {0.15f*units+0.3f}
Cw_c      c      vss {0.15f*units+0.3f}

.ends dac_cell

* ------------------------------------------------------------------------------
* Padding of a light cell
* ------------------------------------------------------------------------------
* The count goes to the kit devices' own m, because an instance's m does not
* reach them.

* switch driver inputs
.subckt dac_drive_pad qn qnl qd qdl vdd vss count=1
XMQN  vss   qn    vss   vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m={count}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQP  vdd   qn    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m={count}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN  vss   qnl   vss   vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m={count}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRP  vdd   qnl   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m={count}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSN  vss   qd    vss   vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m={count}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMSP  vdd   qd    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m={count}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN  vss   qdl   vss   vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 m={count}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTP  vdd   qdl   vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 m={count}
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dac_drive_pad

* unit switch gates
.subckt dac_gate_pad gout gspill vss count=1
XMY   vss   gout   vss  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m={count}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMZ   vss   gspill vss  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m={count}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cw_gout   gout   vss {0.15f*count}
Cw_gspill gspill vss {0.15f*count}
.ends dac_gate_pad
