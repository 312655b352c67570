* ------------------------------------------------------------------------------
* dcdl.sp   8-bit switched-load delay line
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* loaded stage
* Sized so one load unit adds about 2.8 ps at ff_n40C_1v89, which sets the
* range.  The wide PMOS keeps a unit on the rising node n2 close in weight to
* one on the falling nodes n1 and n3.  Each device is two fingers on a shared
* drain.
.subckt dcdl_stage in out vdd vss
XMP out in vdd vdd sky130_fd_pr__pfet_01v8     W=8   L=0.15 ad=1.16   as=2.32  pd=8.58  ps=16.58 m=2
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.15 ad=0.3625 as=0.725 pd=3.08  ps=5.58  m=2
.ends dcdl_stage

* inverter
.subckt dcdl_inv in out vdd vss wn=0.42 wp=0.84
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XMN out in vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends dcdl_inv

* switched load, units of one minimum MIM over one LVT switch to ground
* Every bit is an array of this unit so the binary weights stay exact.  The
* count goes to the kit devices as m, because ngspice does not carry an
* instance multiplier through a user subcircuit.  The switch holds the bottom
* plate, so its gate drive is the full supply on rising and falling nodes
* alike; a switch in series with the node would pass falling edges late.
.subckt dcdl_load node g vss units=1
XC   node x   sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m={units}
XMS  x    g   vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m={units}

* bottom plate
* The units of a bit share one metal3 plate and one switch array whose fingers
* share drains.  The plate adds about 0.17 fF a unit to substrate (area and
* edge), which an off unit puts in series with its MIM on the node.
Cw_x x    vss {units*0.17e-15}
.ends dcdl_load

* ------------------------------------------------------------------------------
* Line
* ------------------------------------------------------------------------------
.subckt dcdl in out c0 c1 c2 c3 c4 c5 c6 c7 vdd vss

* code buffers
XK0A c0 k0 vdd vss dcdl_inv
XK1A c1 k1 vdd vss dcdl_inv
XK2A c2 k2 vdd vss dcdl_inv
XK3A c3 k3 vdd vss dcdl_inv
XK4A c4 k4 vdd vss dcdl_inv
XK5A c5 k5 vdd vss dcdl_inv
XK6A c6 k6 vdd vss dcdl_inv
XK7A c7 k7 vdd vss dcdl_inv
XK0B k0 g0 vdd vss dcdl_inv
XK1B k1 g1 vdd vss dcdl_inv
XK2B k2 g2 vdd vss dcdl_inv
XK3B k3 g3 vdd vss dcdl_inv
XK4B k4 g4 vdd vss dcdl_inv
XK5B k5 g5 vdd vss dcdl_inv wn=1 wp=2
XK6B k6 g6 vdd vss dcdl_inv wn=1 wp=2
XK7B k7 g7 vdd vss dcdl_inv wn=1 wp=2

* loaded stages
XS1 in n1 vdd vss dcdl_stage
XS2 n1 n2 vdd vss dcdl_stage
XS3 n2 n3 vdd vss dcdl_stage

* switched loads
* Each bit is spread over the three nodes as evenly as its count allows, so
* the two falling nodes and the rising node keep their shares in every code.
* node n1
XU1_7 n1 g7 vss dcdl_load units=43
XU1_6 n1 g6 vss dcdl_load units=21
XU1_5 n1 g5 vss dcdl_load units=11
XU1_4 n1 g4 vss dcdl_load units=5
XU1_3 n1 g3 vss dcdl_load units=3
XU1_2 n1 g2 vss dcdl_load units=1
XU1_1 n1 g1 vss dcdl_load units=1

* node n2
XU2_7 n2 g7 vss dcdl_load units=43
XU2_6 n2 g6 vss dcdl_load units=22
XU2_5 n2 g5 vss dcdl_load units=10
XU2_4 n2 g4 vss dcdl_load units=6
XU2_3 n2 g3 vss dcdl_load units=2
XU2_2 n2 g2 vss dcdl_load units=2
XU2_0 n2 g0 vss dcdl_load units=1

* node n3
XU3_7 n3 g7 vss dcdl_load units=42
XU3_6 n3 g6 vss dcdl_load units=21
XU3_5 n3 g5 vss dcdl_load units=11
XU3_4 n3 g4 vss dcdl_load units=5
XU3_3 n3 g3 vss dcdl_load units=3
XU3_2 n3 g2 vss dcdl_load units=1
XU3_1 n3 g1 vss dcdl_load units=1

* output inverter, fast rise
XO n3 out vdd vss dcdl_inv wn=0.6 wp=3

* wire loads, loaded nodes 50 um, output 20 um, code lines 60 um
Cw_n1  n1  vss 7.5f
Cw_n2  n2  vss 7.5f
Cw_n3  n3  vss 7.5f
Cw_out out vss 3f
Cw_g0  g0  vss 9f
Cw_g1  g1  vss 9f
Cw_g2  g2  vss 9f
Cw_g3  g3  vss 9f
Cw_g4  g4  vss 9f
Cw_g5  g5  vss 9f
Cw_g6  g6  vss 9f
Cw_g7  g7  vss 9f
.ends dcdl
