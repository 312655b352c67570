* ------------------------------------------------------------------------------
* device_rules_misplaced.sp   low-threshold NMOS outside the allowed blocks
* ------------------------------------------------------------------------------
* A bias amplifier and a top-level device on low-threshold NMOS, beside a
* delay-line stage that may hold one; the rule must name the first two only.
.subckt bias_amp in out vdd vss
XMA out in vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP out out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1
.ends bias_amp

.subckt dcdl_stage in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.15
.ends dcdl_stage

XMT a b 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15
XMR c b 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
