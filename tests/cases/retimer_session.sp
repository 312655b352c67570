retimer_session
* ------------------------------------------------------------------------------
* retimer_session.sp   RC stage for the retimer bench's ngspice session
* ------------------------------------------------------------------------------
.param vdd=1.8
.csparam vsup = {vdd}
Vsl    a    0    PWL(0 0 1n 0 1.1n {vdd})
R1     a    b    1k
C1     b    0    10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=17
.endc
.end
