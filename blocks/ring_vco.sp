* ------------------------------------------------------------------------------
* ring_vco.sp   four-stage current-starved eight-phase ring oscillator
* ------------------------------------------------------------------------------
.subckt ring_vco n0 n1 n2 n3 n4 n5 n6 n7 ictl en
+ t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5
+ t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5
+ t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5
+ t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 t7_0 t7_1 t7_2 t7_3 t7_4 t7_5
+ vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

* ictl diode, the DAC sinks its current
* W/L 24 keeps ictl near 0.85 V at 50 uA, headroom for the DAC's cascode.
* Short channels throughout the mirror keep the gate load on ictl near
* 0.5 pF, so a code step settles within two ring periods; L = 0.35 um gave
* 2 pF and a 25 ns settling tail at the lowest code.
XMPD  ictl  ictl  vdd  vdd sky130_fd_pr__pfet_01v8 W=3.6  L=0.15
+ ad=1.044  as=1.044  pd=7.78   ps=7.78

* nmos bias branch
* Half the DAC current, at the starving NMOS's current density. The starving
* NMOS at L = 0.42 put about 1.2 pF of gate on nbias, and a quarter of the
* current left the ring's period settling 1.6 times slower after a code step
* (28.6 against 17.6 ns from code 0, tt); half brings it back to 17.8 ns.
XMPB  nbias ictl  vdd  vdd sky130_fd_pr__pfet_01v8 W=1.8  L=0.15
+ ad=0.522  as=0.522  pd=4.76   ps=4.76
XMND  nbias nbias vss  vss sky130_fd_pr__nfet_01v8 W=2.26 L=0.42
+ ad=0.6554 as=0.6554 pd=6.84   ps=6.84

* enable buffers
* enb and enp drive the two polarities of stage 0's switches and holds. Both
* come from equal inverters, so the a and b rails are released within one
* gate delay; a skewed release starts the rails apart and can lock the ring
* with both rails equal.
XMEN1 enb   en    vss  vss sky130_fd_pr__nfet_01v8 W=2    L=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
XMEP1 enb   en    vdd  vdd sky130_fd_pr__pfet_01v8 W=4    L=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58
XMEN2 enp   enb   vss  vss sky130_fd_pr__nfet_01v8 W=2    L=0.15
+ ad=0.58  as=0.58  pd=4.58  ps=4.58
XMEP2 enp   enb   vdd  vdd sky130_fd_pr__pfet_01v8 W=4    L=0.15
+ ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Ring
* ------------------------------------------------------------------------------
* Rail a is n0 n5 n2 n7 and rail b is n4 n1 n6 n3. The rails cross once, from
* stage 3 into stage 0. Stage 0 alone is gated by en, through switches between
* its starving devices and the rails; the other stages carry the same switches
* held on so that every stage has the same delay.

* stage 0
XIA0 n3 n0 enb enp ictl nbias vdd vss ring_inv
XIB0 n7 n4 enb enp ictl nbias vdd vss ring_inv
XL0  n0 n4 ictl nbias vdd vss ring_latch

* stage 1
XIA1 n0 n5 vss vdd ictl nbias vdd vss ring_inv
XIB1 n4 n1 vss vdd ictl nbias vdd vss ring_inv
XL1  n5 n1 ictl nbias vdd vss ring_latch

* stage 2
XIA2 n5 n2 vss vdd ictl nbias vdd vss ring_inv
XIB2 n1 n6 vss vdd ictl nbias vdd vss ring_inv
XL2  n2 n6 ictl nbias vdd vss ring_latch

* stage 3
XIA3 n2 n7 vss vdd ictl nbias vdd vss ring_inv
XIB3 n6 n3 vss vdd ictl nbias vdd vss ring_inv
XL3  n7 n3 ictl nbias vdd vss ring_latch

* ------------------------------------------------------------------------------
* Hold
* ------------------------------------------------------------------------------
* With en low, n0 is pulled low and n4 high while stage 0 is cut off, so the
* other stages settle to a fixed state. Every node carries one n and one p hold
* device, the unused ones held off, so that all eight nodes see the same load.

XRN0 n0 enb vss vss ring_holdn
XRP0 n0 vdd vdd vdd ring_holdp
XRN4 n4 vss vss vss ring_holdn
XRP4 n4 enp vdd vdd ring_holdp
XRN1 n1 vss vss vss ring_holdn
XRP1 n1 vdd vdd vdd ring_holdp
XRN2 n2 vss vss vss ring_holdn
XRP2 n2 vdd vdd vdd ring_holdp
XRN3 n3 vss vss vss ring_holdn
XRP3 n3 vdd vdd vdd ring_holdp
XRN5 n5 vss vss vss ring_holdn
XRP5 n5 vdd vdd vdd ring_holdp
XRN6 n6 vss vss vss ring_holdn
XRP6 n6 vdd vdd vdd ring_holdp
XRN7 n7 vss vss vss ring_holdn
XRP7 n7 vdd vdd vdd ring_holdp

* ------------------------------------------------------------------------------
* Node loads and trims
* ------------------------------------------------------------------------------

XT0 n0 t0_0 t0_1 t0_2 t0_3 t0_4 t0_5 vss ring_trim
XT1 n1 t1_0 t1_1 t1_2 t1_3 t1_4 t1_5 vss ring_trim
XT2 n2 t2_0 t2_1 t2_2 t2_3 t2_4 t2_5 vss ring_trim
XT3 n3 t3_0 t3_1 t3_2 t3_3 t3_4 t3_5 vss ring_trim
XT4 n4 t4_0 t4_1 t4_2 t4_3 t4_4 t4_5 vss ring_trim
XT5 n5 t5_0 t5_1 t5_2 t5_3 t5_4 t5_5 vss ring_trim
XT6 n6 t6_0 t6_1 t6_2 t6_3 t6_4 t6_5 vss ring_trim
XT7 n7 t7_0 t7_1 t7_2 t7_3 t7_4 t7_5 vss ring_trim

.ends ring_vco

* ------------------------------------------------------------------------------
* Current-starved inverter
* ------------------------------------------------------------------------------
* The switches are wide so that they pass the starved current while their gate
* is still mid-ramp; narrower ones cap the frequency at the slow corner and make
* it saturate with current.

.subckt ring_inv in out pen nen pbias nbias vdd vss

* enable switches
* On the rail side of the starving devices, where their drop comes off the
* starving device's gate drive at the top of the DAC's range. Sized for the
* slowest ring of the specification's ranges, ss with high passives at -40 C
* and 1.71 V: 264.8 MHz there at code 1023 with trims 32, where LOCK needs
* 250 MHz and 5 % (ring_dac bench at ss_125C_1v71 moved to -40 C, on the
* extracted ring).
XMPE ps   pen   vdd vdd sky130_fd_pr__pfet_01v8 W=26   L=0.15
+ ad=7.54   as=7.54   pd=52.58  ps=52.58
XMNE ns   nen   vss vss sky130_fd_pr__nfet_01v8 W=14   L=0.15
+ ad=4.06   as=4.06   pd=28.58  ps=28.58

* starving devices
* W/L ten and a half times the ictl diode's. The drawn ring runs 254.8 MHz at
* code 512, about 80 uA from the DAC, at tt_25C_1v80 (ring_dac bench).
* The NMOS is 0.42 um long for matching: at 17.7/0.21 its threshold offset
* set 2.9 ps of spacing sigma at tt and 5.8 ps at ff_n40C_1v89.
XMPS sp   pbias ps  vdd sky130_fd_pr__pfet_01v8 W=38   L=0.15
+ ad=11.02  as=11.02  pd=76.58  ps=76.58
XMNS sn   nbias ns  vss sky130_fd_pr__nfet_01v8 W=35.46 L=0.42
+ ad=10.283 as=10.283 pd=71.5   ps=71.5

* switches
XMPI out  in    sp  vdd sky130_fd_pr__pfet_01v8 W=16   L=0.15
+ ad=4.64   as=4.64   pd=32.58  ps=32.58
XMNI out  in    sn  vss sky130_fd_pr__nfet_01v8 W=8    L=0.15
+ ad=2.32   as=2.32   pd=16.58  ps=16.58

.ends ring_inv

* ------------------------------------------------------------------------------
* Latch between the two nodes of a stage
* ------------------------------------------------------------------------------
* Two starved inverters at a sixth of the ring inverter, so the latch keeps the
* same share of the drive at every current. It keeps the two rails of a stage
* apart, which the ring needs because its eight inverters in one loop also
* hold still with both rails equal. A larger latch fights every edge and
* costs power.

.subckt ring_latch x y pbias nbias vdd vss
XA x y pbias nbias vdd vss ring_latch_half
XB y x pbias nbias vdd vss ring_latch_half
.ends ring_latch

.subckt ring_latch_half out in pbias nbias vdd vss
XMPS sp   pbias vdd vdd sky130_fd_pr__pfet_01v8 W=6.3  L=0.15
+ ad=1.827  as=1.827  pd=13.18  ps=13.18
XMPI out  in    sp  vdd sky130_fd_pr__pfet_01v8 W=2.7  L=0.15
+ ad=0.783  as=0.783  pd=5.98   ps=5.98
XMNI out  in    sn  vss sky130_fd_pr__nfet_01v8 W=1.35 L=0.15
+ ad=0.3915 as=0.3915 pd=3.28   ps=3.28
* The starving NMOS is 0.42 um long, as the inverter's is. At 2.95/0.21 its
* threshold offset set 2.8 ps of spacing sigma at tt and 5.0 ps at ff.
XMNS sn   nbias vss vss sky130_fd_pr__nfet_01v8 W=5.91 L=0.42
+ ad=1.714  as=1.714  pd=12.4   ps=12.4
.ends ring_latch_half

* ------------------------------------------------------------------------------
* Hold devices
* ------------------------------------------------------------------------------

.subckt ring_holdn node g vss b
XMH node g vss b sky130_fd_pr__nfet_01v8 W=2 L=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ring_holdn

.subckt ring_holdp node g vdd b
XMH node g vdd b sky130_fd_pr__pfet_01v8 W=4 L=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ring_holdp

* ------------------------------------------------------------------------------
* Six-bit trim bank of one node
* ------------------------------------------------------------------------------
* A set bit grounds the lower plate of its capacitors. Bits 3, 4 and 5 are one,
* two and four MIMs of about 2.1 um switched straight to vss. Bits 0 to 2 are a
* MIM of about 2 um (C1) in series with a larger one (C2) that the switch
* shorts, so a step is C1^2 / (C1 + C2 + Cplate). One step is about 1.14 fF at
* tt on the extracted bank.
* An open series pair still loads the node with about 60 % of its C1, while an
* open MIM to vss leaves only its plate and switch junction in series. With
* pairs for bits 2 to 4 the idle load grows with the step, so on the extracted
* ring, whose nodes carry about 56 fF of wiring, a 3.2 ps step would need
* about 1.6 times their capacitance. With bits 3 to 5 switched straight the
* bank loads its node with about 74 fF at mid code.
* Every MIM that sets a step is 2 x 2 um or close to it, so the steps keep
* their ratios across the MIM corners. A single 3.9 um MIM for bit 5 lost about
* 4 % against the pairs at ss, which moved the mid carry 1.4 LSB from its tt
* value.
* Each switch is sized for 20 ps or less of Ron times its plate's capacitance
* at ss. With the 0.42 um switches of the first bank the pairs lost up to 16 % of
* their step on the ring's slow edges.
* The lower plates of bits 3 and 4 carry more wiring per MIM than bit 5's, so
* bit 5's MIMs are 0.05 um smaller to keep it at four times bit 3, and bit 2's
* C1 is 2.1 um to make it four times bit 0. Together they centre the 31 to 32
* carry.

.subckt ring_trim node t0 t1 t2 t3 t4 t5 vss

* bit 0, one pair
XC0A  node  x0    sky130_fd_pr__cap_mim_m3_1 W=2    L=2
XC0B  x0    vss   sky130_fd_pr__cap_mim_m3_1 W=5.25 L=5.25
XS0   x0    t0    vss vss sky130_fd_pr__nfet_01v8 W=6    L=0.15
+ ad=1.74   as=1.74   pd=12.58 ps=12.58

* bit 1, one pair
XC1A  node  x1    sky130_fd_pr__cap_mim_m3_1 W=2    L=2
XC1B  x1    vss   sky130_fd_pr__cap_mim_m3_1 W=3.4  L=3.4
XS1   x1    t1    vss vss sky130_fd_pr__nfet_01v8 W=3    L=0.15
+ ad=0.87   as=0.87   pd=6.58  ps=6.58

* bit 2, one pair
XC2A  node  x2    sky130_fd_pr__cap_mim_m3_1 W=2.1  L=2.1
XC2B  x2    vss   sky130_fd_pr__cap_mim_m3_1 W=2.1  L=2.1
XS2   x2    t2    vss vss sky130_fd_pr__nfet_01v8 W=1.5  L=0.15
+ ad=0.435  as=0.435  pd=3.58  ps=3.58

* bit 3, one MIM
XC3A  node  x3    sky130_fd_pr__cap_mim_m3_1 W=2.15 L=2.15
XS3   x3    t3    vss vss sky130_fd_pr__nfet_01v8 W=1.5  L=0.15
+ ad=0.435  as=0.435  pd=3.58  ps=3.58

* bit 4, two MIMs
XC4A  node  x4    sky130_fd_pr__cap_mim_m3_1 W=2.15 L=2.15
XC4B  node  x4    sky130_fd_pr__cap_mim_m3_1 W=2.15 L=2.15
XS4   x4    t4    vss vss sky130_fd_pr__nfet_01v8 W=2    L=0.15
+ ad=0.58   as=0.58   pd=4.58  ps=4.58

* bit 5, four MIMs
XC5A  node  x5    sky130_fd_pr__cap_mim_m3_1 W=2.1  L=2.1
XC5B  node  x5    sky130_fd_pr__cap_mim_m3_1 W=2.1  L=2.1
XC5C  node  x5    sky130_fd_pr__cap_mim_m3_1 W=2.1  L=2.1
XC5D  node  x5    sky130_fd_pr__cap_mim_m3_1 W=2.1  L=2.1
XS5   x5    t5    vss vss sky130_fd_pr__nfet_01v8 W=4    L=0.15
+ ad=1.16   as=1.16   pd=8.58  ps=8.58

.ends ring_trim
