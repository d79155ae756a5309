* Resistive divider driven by a ramp
VA a 0 PWL(0 0 1n 1)
R1 a b 1k
R2 b 0 1k

.control
set noaskquit
tran 10p 2n
let m0 = -1e30
meas tran m0 when v(b)=0.25
if m0 = -1e30
  echo LAGWEAR_FAIL p0.half
else
  echo LAGWEAR_VALUE p0.half $&m0
end
echo LAGWEAR_DONE
.endc
.end
