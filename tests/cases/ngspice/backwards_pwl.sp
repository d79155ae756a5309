* A PWL altered so that its time points go back, which ngspice runs with a warning
VA a 0 PWL(0 0 1n 0 2n 1)
R1 a 0 1k
.control
set noaskquit
alter @VA[pwl] = [ 0 0 1n 0 1.2n 1 1.1n 1 2n 0 ]
tran 10p 3n
meas tran m0 max v(a)
echo LAGWEAR_VALUE p0.peak $&m0
echo LAGWEAR_DONE
.endc
.end
