* ------------------------------------------------------------------------------
* ring_dac.sp   retimed current-steering DAC biasing the ring
* ------------------------------------------------------------------------------
.subckt ring_dac iref ck p b0 b1 b2 b3 b4 b5
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 u12 u13 u14 iout vdd vss

* ------------------------------------------------------------------------------
* Reference and bias
* ------------------------------------------------------------------------------
* Every current is a multiple of one unit, a 0.42/4 source at 72 nA. The
* reference is 139 units, so 10 uA into iref sets it. The unit was 50 nA
* until the ring was drawn: its wiring needs about 1.45 times the current
* for 250 MHz, and 72 nA keeps 250 MHz near the same code.

* Every device of several units carries its count as mult as well as m. The
* kit scales a device's threshold mismatch by 1/sqrt(l w mult), so with m
* alone a mismatch sample drew one offset of a single unit's size for all
* of its units, and the DAC's output spread about 10 % over the seeds.

* reference diode
XMSR  iref  iref  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=139 mult=139
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* amplifier bias, 1.8 uA, twice into each amplifier's tail and once into vr
XMSB  nb    iref  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=25 mult=25
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB  nb    nb    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Regulated summing and spill nodes
* ------------------------------------------------------------------------------
* A steering cell's common node follows whichever of sum and spill it feeds.
* Any difference between the two moves that node's charge when the cell
* switches, into iout when it turns on but into vdd when it turns off, so a
* carry would leave the charge of a whole thermometer unit in the ring.
* Identical regulated cascodes hold both nodes at one reference, vr.

* reference
* vr sits at 0.20 to 0.27 V over the corners. At ss, -40 C and 1.71 V the
* ring's ictl diode leaves ictl at 0.46 V at full scale, and the output
* cascode keeps 0.20 V across it there.
XMPR  vr    nb    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 42 um of xhigh poly: vr 0.31 V cold read a larger carry hit at tt than
* 0.26 V (24.0 against 20.9 ps, failure note 16.2), and a lower vr costs the
* cells more current.
XRR   vr    vss   vss   sky130_fd_pr__res_xhigh_po W=0.69 L=42
* holds vr against the two input pairs' gate kicks
XCR   vr    vss   sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* output side
XOAO  sum   vr    nb    go    vdd vss dac_amp
XMCO  iout  go    sum   vss sky130_fd_pr__nfet_01v8 W=20 L=0.15
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* spill side
XOAD  spill vr    nb    gd    vdd vss dac_amp
XMCD  vdd   gd    spill vss sky130_fd_pr__nfet_01v8 W=20 L=0.15
+ ad=5.8 as=5.8 pd=40.58 ps=40.58

* loop compensation
* Sets each loop's dominant pole at the amplifier's output, well below the
* pole of sum's 2 pF. 12 um MIMs with 1.8 uA tails left a 63-code step still
* moving 100 ns later (0.106 LSB of drift at ss_n40C_1v71); 8.5 um with 3.6 uA
* tails leave 0.005.
XCGO  go    vss   sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5
XCGD  gd    vss   sky130_fd_pr__cap_mim_m3_1 W=8.5 L=8.5

* spill bleed
* 20 units keep the spill cascode conducting when every cell feeds iout.
XMBL  spill iref  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=20 mult=20
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias wiring
Cw_iref  iref  vss 15f
Cw_nb    nb    vss 4f
Cw_vr    vr    vss 4f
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
* Every cell has the same drive and the same minimum steering pair, whatever
* its weight, so all cells switch with the same edges after their flop and no
* cell needs padding.

* fixed current, 690 units
* LOCK runs with every trim at mid code, where 320 units left the ring at
* 273 MHz at code 1023 (tt) and short of 250 MHz for slow mismatch seeds. A
* larger fixed current moves the range up without changing the step, and code
* 0 with trims 63 stays under 180 MHz. 690 units bring the full scale to
* 115 uA at ss, -40 C and 1.71 V, where the cells, their drains at vr and not
* at the reference diode's 0.68 V, give 6 % less than the 123 uA it sets.
XMSF  sum   iref  vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m=690 mult=690
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* proportional path, Kp = 2 LSB
* Twice the integral step, so the proportional correction leads in the
* bang-bang loop, while the 8 ps it moves the phase in one period stays under
* 2 % of a UI.
XCP   qp    gop   gsp   sum spill iref vdd vss dac_cell units=2

* binary bits
XCB0  qb0   gob0  gsb0  sum spill iref vdd vss dac_cell units=1
XCB1  qb1   gob1  gsb1  sum spill iref vdd vss dac_cell units=2
XCB2  qb2   gob2  gsb2  sum spill iref vdd vss dac_cell units=4
XCB3  qb3   gob3  gsb3  sum spill iref vdd vss dac_cell units=8
XCB4  qb4   gob4  gsb4  sum spill iref vdd vss dac_cell units=16
XCB5  qb5   gob5  gsb5  sum spill iref vdd vss dac_cell units=32

* thermometer units
XCU0  qu0   gou0   gsu0   sum spill iref vdd vss dac_cell units=64
XCU1  qu1   gou1   gsu1   sum spill iref vdd vss dac_cell units=64
XCU2  qu2   gou2   gsu2   sum spill iref vdd vss dac_cell units=64
XCU3  qu3   gou3   gsu3   sum spill iref vdd vss dac_cell units=64
XCU4  qu4   gou4   gsu4   sum spill iref vdd vss dac_cell units=64
XCU5  qu5   gou5   gsu5   sum spill iref vdd vss dac_cell units=64
XCU6  qu6   gou6   gsu6   sum spill iref vdd vss dac_cell units=64
XCU7  qu7   gou7   gsu7   sum spill iref vdd vss dac_cell units=64
XCU8  qu8   gou8   gsu8   sum spill iref vdd vss dac_cell units=64
XCU9  qu9   gou9   gsu9   sum spill iref vdd vss dac_cell units=64
XCU10 qu10  gou10  gsu10  sum spill iref vdd vss dac_cell units=64
XCU11 qu11  gou11  gsu11  sum spill iref vdd vss dac_cell units=64
XCU12 qu12  gou12  gsu12  sum spill iref vdd vss dac_cell units=64
XCU13 qu13  gou13  gsu13  sum spill iref vdd vss dac_cell units=64
XCU14 qu14  gou14  gsu14  sum spill iref vdd vss dac_cell units=64

* output wiring
* About 150 um from the regulated cascode to the ring's ictl diode.
Cw_iout iout vss 23f

.ends ring_dac

* ------------------------------------------------------------------------------
* Steering cell
* ------------------------------------------------------------------------------
* Only the source scales with the cell's units. The steering pair is one
* minimum device a side, which drops 11 mV at 3.2 uA, so the gate charge a
* cell moves when it switches is small and the same for every weight. A carry
* moves that of seven pairs, not that of 127 units, and kicks sum by about
* 2 mV instead of 19 mV (tt), which the slow regulation loop follows without
* slewing. The switches make before they break: each gate rises through a
* strong PMOS and falls through a weak NMOS, so the new side closes before the
* old side opens and the common node stays tied to a regulated node.

.subckt dac_cell q gout gspill sum spill vbn vdd vss units=1

* flop buffer
* The flop sees one small inverter, so its output rises as fast as it falls.
XMBN  qx     q     vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP  qx     q     vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* complementary drive, inverter against a matched pass gate
XMAN  qt     qx    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP  qt     qx    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTN  qc     vdd   qx    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTP  qc     vss   qx    vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* switch drivers, fast rise and slow fall
* The 1 um NMOS falls in about 110 ps against a 45 ps rise (tt), so the two
* gates cross near 1.5 V and both switches conduct through the change.
XMGP  gout   qc    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMGN  gout   qc    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP  gspill qt    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMHN  gspill qt    vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source
XMS   c      vbn   vss   vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 m={units} mult={units}
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* steering pair
XMO   sum    gout   c    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD   spill  gspill c    vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cell wiring, about 1 um of wire a unit along the sources
Cw_q      q      vss 2f
Cw_qx     qx     vss 1f
Cw_qt     qt     vss 1f
Cw_qc     qc     vss 1f
Cw_gout   gout   vss 0.5f
Cw_gspill gspill vss 0.5f
Cw_c      c      vss {0.15f*units+0.3f}

.ends dac_cell

* ------------------------------------------------------------------------------
* Regulating amplifier
* ------------------------------------------------------------------------------
* A PMOS pair takes inputs near 0.2 V, and the mirrors fold both halves to
* one output that swings to within a saturation voltage of either rail, up to
* the 1.12 V the output cascode's gate needs at full scale at ss, -40 C.
* inn high drives out low.

.subckt dac_amp inn inp nb out vdd vss

* tail, 3.6 uA
* Twice the bias unit, for the loop's crossover (see the compensation MIMs).
* At ss, -40 C the pair's sources sit at 1.48 V, which leaves the tail 0.23 V
* against its 0.28 V saturation voltage, so there it carries 3.1 uA.
XMT   t     nb    vdd   vdd sky130_fd_pr__pfet_01v8 W=0.84 L=2 m=2 mult=2
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* input pair
* 8 um by 1 um: by the kit's matching constants the offset between the two
* amplifiers is about 6 mV sigma with the mirrors' share, 0.06 fC on a
* thermometer cell's common node as it switches.
XMIN  a     inn   t     vdd sky130_fd_pr__pfet_01v8 W=8 L=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
XMIP  b     inp   t     vdd sky130_fd_pr__pfet_01v8 W=8 L=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirrors
* Small devices keep the mirror poles far above the loop's crossover.
XMNA  a     a     vss   vss sky130_fd_pr__nfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNB  b     b     vss   vss sky130_fd_pr__nfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC  c     a     vss   vss sky130_fd_pr__nfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNO  out   b     vss   vss sky130_fd_pr__nfet_01v8 W=1 L=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPC  c     c     vdd   vdd sky130_fd_pr__pfet_01v8 W=2 L=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPO  out   c     vdd   vdd sky130_fd_pr__pfet_01v8 W=2 L=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* amplifier wiring
Cw_t    t    vss 2f
Cw_a    a    vss 1f
Cw_b    b    vss 1f
Cw_c    c    vss 1f

.ends dac_amp
