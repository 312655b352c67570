* ------------------------------------------------------------------------------
* device_rules_allowed.sp   low-threshold NMOS in the driver and delay line
* ------------------------------------------------------------------------------
* Low-threshold NMOS only in a driver part and a delay-line part, and a
* regular-threshold device in a block that may not hold one.
.subckt tx_slice_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=0.15
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
.ends tx_slice_inv

.subckt dcdl_load node g vss
XMS x g vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ends dcdl_load

.subckt bias_amp in out vdd vss
* a comment naming sky130_fd_pr__nfet_01v8_lvt is no device
XMA out in vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5
.ends bias_amp
