* Capacitor without a value, which ngspice drops with a warning
VA a 0 PWL(0 0 1n 1)
R1 a 0 1k
C1 a 0

.control
set noaskquit
tran 10p 2n
let m0 = -1e30
meas tran m0 when v(a)=0.5
if m0 = -1e30
  echo LAGWEAR_FAIL p0.half
else
  echo LAGWEAR_VALUE p0.half $&m0
end
echo LAGWEAR_DONE
.endc
.end
