retimer_session_bad
* ------------------------------------------------------------------------------
* retimer_session_bad.sp   deck naming a subcircuit that does not exist
* ------------------------------------------------------------------------------
.param vdd=1.8
Vsl    a    0    PWL(0 0 1n 0 1.1n {vdd})
X1     a    b    no_such_cell
C1     b    0    10f
.end
